* inductor2 spiral over a patterned ground shield, lumped model
*
* Terminals are the PCell's two ends and the shield. w, s and d (inner
* diameter) are in metres, as a schematic gives them, and are snapped to the
* PCell grid as the PCell snaps them. The series resistance carries the
* corner's sheet resistance at 27 C (rsh_tm2, rsh_tm1 from the corner), the
* typical skin correction at freq and the temperature coefficients of the
* SG13G2 Process Specification (section 2.13). The stack values come from
* the kit's process description. An extracted netlist that carries the
* spiral's own capacitance to the shield sets ends=0. No field solver has
* checked this model.
.subckt inductor p m sub w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1 freq=2.44e9 rsh2=rsh_tm2 rsh1=rsh_tm1 ends=1

* Stack of the kit's process description
.param pi_ = 3.141592653589793
.param mu0_ = 1.2566370614359173e-06
.param eps0_ = 8.8541878128e-12
.param t2 = 3.0e-6
.param t1 = 2.0e-6
.param rtyp2 = 0.011
.param rtyp1 = 0.018
.param shield_gap = 2.3731707317073168e-06
.param overlap_gap = 6.829268292682925e-07

* Drawn geometry in um
.param wd = {2*floor(w*0.5e6/0.005 + 0.001)*0.005}
.param sd = {floor(s*1e6/0.005 + 0.001)*0.005}
.param dd = {2*floor(d*0.5e6/0.005 + 0.001)*0.005}
.param dout = {dd + 2*wd + 2*(nr_r - 1)*(sd + wd + 0.01)}
.param dmean = {(dout + dd)/2}
.param fill = {(dout - dd)/(dout + dd)}

* Current-sheet inductance, octagonal coefficients
.param lsheet = {mu0_*nr_r*nr_r*dmean*1e-6*1.07/2*(ln(2.29/fill) + 0.19*fill*fill)}

* Trace lengths in um
.param lead = {nr_r*wd + (nr_r - 1)*sd + 31}
.param cross = {floor((wd/sqrt(2) + sd/2)/0.005 + 0.001)*0.005}
.param via = {cross + floor(sd*0.4143/0.005 + 0.001)*0.005 + 0.02}
.param len2 = {8*tan(pi_/8)*(nr_r*(dd + wd) + nr_r*(nr_r - 1)*(sd + wd + 0.01)) + (nr_r > 1 ? 0 : 2*lead)}
.param len1 = {nr_r > 1 ? 2*lead + (nr_r - 1)*2*(via + wd) : 0}

* Series resistance at 27 C with the typical skin correction at freq
.param depth2 = {sqrt(rtyp2*t2/(pi_*freq*mu0_))}
.param depth1 = {sqrt(rtyp1*t1/(pi_*freq*mu0_))}
.param r2 = {rsh2*len2/wd*t2/(depth2*(1 - exp(-t2/depth2)))}
.param r1 = {rsh1*len1/wd*t1/(depth1*(1 - exp(-t1/depth1)))}
.param tcr = {(r2*3800e-6 + r1*3700e-6)/(r2 + r1)}

* Oxide to the shield, left to an extracted netlist when ends=0, and underpass overlap
.param cend = {max(ends*eps0_*len2*wd*1e-12/shield_gap/2, 1e-21)}
.param cacross = {max(eps0_*3*(nr_r - 1)*wd*wd*1e-12/overlap_gap, 1e-21)}

Lseries p mid {lsheet}
Rseries mid m r={r2 + r1} tc1={tcr}
Cacross p m {cacross}
Cp p sub {cend}
Cm m sub {cend}
.ends inductor
