* inductor2 spiral over a patterned ground shield, lumped model
*
* Terminals are the PCell's two ends and the shield. w, s and d (inner
* diameter) are in metres, as a schematic gives them, and are snapped to the
* PCell grid as the PCell snaps them. lind is the DC inductance of the drawn
* spiral from Greenhouse's segment sums, which every netlist writer computes
* from the w, s, d and nr_r on its own line; it has no default, and a deck
* that leaves it out stops on the undefined parameter inductor_lind_not_given.
* The DC resistance carries the corner's sheet resistance at 27 C (rsh_tm2,
* rsh_tm1 from the corner) and the temperature coefficients of the SG13G2
* Process Specification (section 2.13). An R-L ladder on each layer adds the
* one-face skin loss of P. L. Dowell's single-layer expression, so the
* resistance follows frequency in AC and transient alike, and the series
* inductor holds lind less the ladder's DC inductance. The stack values come
* from the kit's process description. An extracted netlist that carries the
* spiral's own capacitance to the shield sets ends=0. No field solver has
* checked this model.
.subckt inductor p m sub w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1 lind=inductor_lind_not_given rsh2=rsh_tm2 rsh1=rsh_tm1 ends=1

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

* Ladder corners over the skin frequency, and weights over the DC resistance
.param ua = 5.0
.param ub = 20.0
.param uc = 80.0
.param ka = 2.022
.param kb = 2.2461
.param kc = 7.5994

* Drawn geometry in um
.param wd = {2*floor(w*0.5e6/0.005 + 0.001)*0.005}
.param sd = {floor(s*1e6/0.005 + 0.001)*0.005}
.param dd = {2*floor(d*0.5e6/0.005 + 0.001)*0.005}

* Trace lengths in um
.param lead = {nr_r*wd + (nr_r - 1)*sd + 31}
.param cross = {floor((wd/sqrt(2) + sd/2)/0.005 + 0.001)*0.005}
.param via = {cross + floor(sd*0.4143/0.005 + 0.001)*0.005 + 0.02}
.param len2 = {8*tan(pi_/8)*(nr_r*(dd + wd) + nr_r*(nr_r - 1)*(sd + wd + 0.01)) + (nr_r > 1 ? 0 : 2*lead)}
.param len1 = {nr_r > 1 ? 2*lead + (nr_r - 1)*2*(via + wd) : 0}

* DC resistance at 27 C; a spiral of one turn has no TopMetal1, which a
* micro-ohm floor stands in for, because ngspice refuses a zero resistor
.param rdc2 = {rsh2*len2/wd}
.param rdc1 = {max(rsh1*len1/wd, 1e-6)}

* Skin frequencies of the typical layers, where each is one skin depth thick
.param fs2 = {rtyp2/(pi_*mu0_*t2)}
.param fs1 = {rtyp1/(pi_*mu0_*t1)}

* Ladder branch inductances at 27 C
.param la2 = {ka*rdc2/(2*pi_*ua*fs2)}
.param lb2 = {kb*rdc2/(2*pi_*ub*fs2)}
.param lc2 = {kc*rdc2/(2*pi_*uc*fs2)}
.param la1 = {ka*rdc1/(2*pi_*ua*fs1)}
.param lb1 = {kb*rdc1/(2*pi_*ub*fs1)}
.param lc1 = {kc*rdc1/(2*pi_*uc*fs1)}

* Series inductor less the ladder's DC inductance
.param lseries = {lind - la2 - lb2 - lc2 - la1 - lb1 - lc1}

* Oxide to the shield, left to an extracted netlist when ends=0, and underpass overlap
.param cend = {max(ends*eps0_*len2*wd*1e-12/shield_gap/2, 1e-21)}
.param cacross = {max(eps0_*3*(nr_r - 1)*wd*wd*1e-12/overlap_gap, 1e-21)}

Lseries p n1 {lseries}
Rdc2 n1 n2 r={rdc2} tc1=3800e-6
Rdc1 n2 n3 r={rdc1} tc1=3700e-6

* TopMetal2 ladder
Ra2 n3 n4 r={ka*rdc2} tc1=3800e-6
La2 n3 n4 {la2} tc1=3800e-6
Rb2 n4 n5 r={kb*rdc2} tc1=3800e-6
Lb2 n4 n5 {lb2} tc1=3800e-6
Rc2 n5 n6 r={kc*rdc2} tc1=3800e-6
Lc2 n5 n6 {lc2} tc1=3800e-6

* TopMetal1 ladder
Ra1 n6 n7 r={ka*rdc1} tc1=3700e-6
La1 n6 n7 {la1} tc1=3700e-6
Rb1 n7 n8 r={kb*rdc1} tc1=3700e-6
Lb1 n7 n8 {lb1} tc1=3700e-6
Rc1 n8 m r={kc*rdc1} tc1=3700e-6
Lc1 n8 m {lc1} tc1=3700e-6

Cacross p m {cacross}
Cp p sub {cend}
Cm m sub {cend}
.ends inductor
