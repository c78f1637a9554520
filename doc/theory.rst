Class-F theory
==============

The theory layer, ``gorharmonic.theory``, reproduces the resistive-harmonic
class-F analysis of "Novel Integrated Class F Power Amplifier Design for RF
Power Infrastructure Applications" (sections II and III). It computes the
voltage gain function delta(k2, k3), the drain current harmonics against the
conduction angle beta, the drain efficiency and the fundamental load, and it
sweeps the second and third harmonic loads from their ideal terminations
towards the centre of the Smith chart.

Voltage gain function
---------------------

The normalised drain voltage is

   v(theta) = cos(theta) + k2 cos(2 theta) + k3 cos(3 theta)

and the drain voltage is V_dc - delta (V_dc - V_k) v(theta), so the drain just
touches the knee voltage when delta = 1 / max v. Note that these are not the
printed signs of equations (1) and (2). The printed signs give a peaked
waveform at k3 = -1/6, with delta = 6/7, while the paper's own numbers
(2/sqrt(3) for class F, the flattened waveform of equation (10), and delta
falling from 1.15 to 0.55 over 0 <= k2 <= 1 at k3 = -0.16) follow from the
signs above.

The maximum is found numerically. The waveform is even in theta, so the tool
samples [0, pi] at 1025 points and refines the best sample by bisection on the
slope of equation (4). The closed-form angles of equations (5) to (9) are kept
as a cross-check, and ``gorharmonic theory`` reports every point of its delta
map at which the two differ by more than 1e-9 relative. With the default
options all 1681 points of the map agree.

Current harmonics
-----------------

The drain current is equation (11), a cosine pulse of conduction angle beta
with peak I_m, from which the trap term gamma_3 cos(3 theta) is taken. The tool
integrates its dc, first, second and third harmonics numerically over the
conduction window. Equation (11) is linear in I_m and gamma_3, so the
integrals are taken once per beta and rho = gamma_3 / I_m is then solved for the
third-harmonic current I_F3 that you request. sympy integrates the same
equation symbolically (``theory.derived_forms``), and the tests compare the
printed forms, the sympy forms and the integrals.

No rho can set I_F3 at beta = 56.63 and 84.47 degrees, where the gamma_3 part
of equation (11) has no third harmonic. The tool fails there.

The tool evaluates equation (11) at every conduction angle in (0, 360]
degrees and every I_F3 for which rho can be solved, as the paper defines it,
and returns with each point the least and the greatest drain current over
the whole cycle in units of I_m (zero while the device is off counts). A
device sized for I_m can only draw a pulse that stays within 0 and I_m, so a
point whose pulse leaves [0, I_m] by more than 1e-6 I_m is marked as not
realisable, with both figures, and its harmonics are still given. The
extremes come from the slope of equation (11), which vanishes at theta = 0,
at the window's edge and where
sin^2 theta = (3 - (1 + rho) / (3 rho (1 - cos(beta/2)))) / 4.

With the third harmonic open the pulse is realisable from 148.5 to 300.0
degrees and from 358.0 to 360 degrees on a 0.5 degree grid. Below 148.5
degrees rho rises and the pulse overshoots I_m (1.0048 I_m at 144 degrees,
1.27 I_m at 120 degrees), and near 84.47 degrees rho grows without bound
(148.36 at 85 degrees, where the pulse peaks at 90.7 I_m). Between 300 and
358 degrees the pulse dips below zero at the window's edge (by 7e-5 I_m at
350 degrees). At beta = pi the pulse holds for I_F3 down to -I_m/16, where
rho = 1/8.

The harmonics table runs from 90 to 360 degrees, above the angle where no
rho sets I_F3, for an open third and for I_F3 = -0.05 I_m and -0.1 I_m.
``gorharmonic theory`` prints the open third every 15 degrees with rho, the
harmonics, the pulse's least and peak values and the realisable column, and
for each level the spans of the grid where the pulse is realisable. The plot
``harmonics_beta.png`` draws the same curves with the pulse's least and peak
values in two more panels, solid where the pulse is realisable and dotted
where it is not.

Where a device is sized from the theory, the width is sized for the pulse's
true peak, which is I_m only for a realisable point. ``gorharmonic size``
reads it from the class-F point (see the sizing guide), where the peak is
exactly I_m.

The sweep of section III keeps the paper's I_m, the current at theta = 0,
because its efficiency and Z_F1 / R_opt figures are quoted on that scale. Where
the third harmonic is drawn the pulse peaks above it (1.2554 I_m with the
third at the centre and the second shorted), and ``gorharmonic theory`` prints
that peak for each point it lists.

Efficiency and fundamental load
-------------------------------

The drain efficiency is equation (22),
(1 - V_k / V_dc) I_F1 delta / (2 I_F,dc). The fundamental load is equation
(21) normalised to R_opt = (V_dc - V_k) / (I_m / 2), which reads I_F1 in units
of I_m / 2, so Z_F1 / R_opt = delta (I_m / 2) / I_F1.

Resistive sweeps
----------------

The second-harmonic reflection gamma2 runs from -1 (short) to 0 (centre) and
the third-harmonic reflection gamma3 from 1 (open) to 0 (centre), on a real
reference of Z_o = 50 ohm as in equation (20). At each point the tool solves
k2 in 0 <= k2 <= 1 and I_F3 together, so that V_2 / I_F2 equals the second-
harmonic load (equation (18)) and V_3 / I_F3 the third-harmonic load
(equation (19)) with the harmonics of the same waveform. k3 is held at its
class-F value of -1/6.

The loads are in ohms, so the sweep needs the class-B optimum load R_opt in
ohms as well. The paper does not state it. The default is R_opt = 100 ohm,
that is (V_dc - V_k) / I_m = Z_o, which is the scale at which the paper's
third-harmonic figures come out. Change it with ``--r-opt``. A sweep with a
point whose second-harmonic load needs k2 above 1 or a negative I_F2 (at
conduction angles near class A), or whose third needs a positive k3, is
refused with the count of such points and the first of them, because a map
with holes in it would be read as a result.

k2 and k3 are held within -1 and 1. There delta stays at 1/3 or more, while
beyond it a harmonic swings the drain further than the fundamental and delta
falls towards zero (1e-30 at k2 = 1e30).

Running the tool
----------------

Run ``gorharmonic theory`` (or ``make theory``, which keeps the printout and
the plots in ``build/theory/``). It prints the acceptance table, the selected
point with its pulse's least and peak values and its mark, the cross-check,
the comparison with the paper, the corners of the sweep and the harmonics
table. It exits with 1 when an acceptance value or the cross-check fails or
when the selected point is not realisable, 2 on bad input and 3 on an
unexpected failure. The selected point is printed before the sweep at its
conduction angle is computed, so a sweep that is out of reach (as at 85
degrees) still shows the point's figures before the command stops with 2.

=================  ==========================================  =========
Option             Meaning                                     Default
=================  ==========================================  =========
``--beta``         conduction angle in degrees, in (0, 360]    180
``--k2``           second-harmonic voltage coefficient         0
``--k3``           third-harmonic voltage coefficient          -1/6
``--i3``           I_F3 / I_m, in the region of equation (20)  0
``--vk-ratio``     V_k / V_dc, at least 0 and below 1          0
``--r-opt``        R_opt of the sweeps in ohms                 100
``--z0``           Z_o of equation (20) in ohms                50
``--points``       sweep points along each reflection axis,    21
                   2 to 101
``--plot DIR``     write the four plots as PNG files
=================  ==========================================  =========

The selected point uses beta, k2, k3, I_F3 and V_k / V_dc. The sweep uses beta,
k3, V_k / V_dc, R_opt and Z_o, and the comparison with the paper uses k3, R_opt
and Z_o at beta = pi. I_F3 must lie between 0 (open) and the value at
which Z_F3 reaches Z_o, which is -0.19245 I_m with the defaults. ``--plot``
writes ``delta_map.png``, ``harmonics_beta.png``, ``efficiency_map.png`` and
``load_map.png``.

Acceptance values
-----------------

These are class F at beta = pi with an open third harmonic and V_k = 0, as
printed by ``gorharmonic theory`` with its default options. The tests hold
each to 1e-4 relative (I_3 to 1e-4 I_m).

==================  ==================  ===========
Quantity            Expected            Tool
==================  ==================  ===========
delta(0, -1/6)      2/sqrt(3)           1.154701
I_dc / I_m          1/pi                0.318310
I_1 / I_m           1/2                 0.500000
I_2 / I_m           2/(3 pi)            0.212207
I_3 / I_m           0                   0.000000
drain efficiency    pi/(2 sqrt(3))      0.906900
Z_F1 / R_opt        2/sqrt(3)           1.154701
==================  ==================  ===========

The paper quotes the efficiency as 90.6 %, which is pi/(2 sqrt(3)) = 90.69 %
cut after one decimal.

Comparison with the paper
-------------------------

The paper's resistive-harmonic figures are printed beside the tool's values
and gate nothing. The tool's values below are from ``gorharmonic theory`` with
its default options (beta = pi, k3 = -1/6, R_opt = 100 ohm, Z_o = 50 ohm).

=================================  ================  =======  ======  ==========
Case                               Figure            Tool     Paper   Difference
=================================  ================  =======  ======  ==========
third at the centre, second short  drain efficiency  83.00 %  83 %    +0.00
second at the centre, third open   drain efficiency  74.25 %  73 %    +1.25
second at the centre, third open   Z_F1 / R_opt      0.945    0.94    +0.005
third at the centre, second short  Z_F1 / R_opt      0.834    0.84    -0.006
both at the centre                 Z_F1 / R_opt      0.758    0.72    +0.038
=================================  ================  =======  ======  ==========

The differences have these causes:

* Second at the centre, third open. With an open third harmonic at
  beta = pi, equations (21) and (22) give an efficiency of exactly pi/4 times
  Z_F1 / R_opt, so the paper's 73 % and 0.94 cannot both hold. Its 0.94 goes
  with 73.8 %, and the tool's 0.945 with 74.25 %.
* Third at the centre, second short. The paper's 0.84 is 0.006 above the
  tool's 0.834. With k3 = -0.16 in place of -1/6
  (``gorharmonic theory --k3 -0.16``) the tool gives 0.843 and 83.19 %, so the
  paper's two figures sit between the two values of k3.
* Both at the centre. Equation (18) takes I_F2 at an open third harmonic. If
  the tool does the same, holding I_F2 at 2 I_m / (3 pi) while I_F3 is
  resistive, it gives delta = 0.945 and rho = 0.315, so Z_F1 / R_opt =
  0.945 / 1.315 = 0.719, which is the paper's 0.72. The tool keeps the
  I_F2 of the same waveform, which the resistive I_F3 lowers, so k2 comes out
  smaller and Z_F1 / R_opt larger (0.758). A test checks both numbers.

Errata
------

These are the printed equations that the tests find wrong, with the form the
tool uses. The paper was read as text converted from its published PDF.

============  ==================================  ==================================
Equation      As printed                          As used
============  ==================================  ==================================
(1), (2)      cos(theta) - k2 cos(2 theta)        cos(theta) + k2 cos(2 theta)
              - k3 cos(3 theta), delta = 6/7 at   + k3 cos(3 theta), delta = 2/sqrt(3)
              k2 = 0, k3 = -1/6                   at k2 = 0, k3 = -1/6
(3)           delta = -1 / (dV_DS / dtheta) at    delta = 1 / max v(theta), because
              theta_min                           the slope is zero at theta_min
(13)          rho I_m (...) in the second term    rho (...) in the second term; at
                                                  beta = pi, I_m = 2, rho = 0.3 the
                                                  printed form gives 1.1459 and the
                                                  integral 0.8913
(21)          delta R_opt / I_F1                  delta R_opt (I_m / 2) / I_F1
section III   centre of the chart written as      gamma = 0 at the centre
              gamma_F2 = 1, gamma_F3 = 1
============  ==================================  ==================================

The printed (12), (14), (15) and (16) agree with the integrals within 1e-9 at
beta = 0.6 pi, pi and 1.3 pi with I_m = 2 and rho = 0.3. The denominators of
(12) and (16) are the same expression written two ways.

Timing
------

``make bench`` times the full sweep tables (the delta map, the harmonics
against beta at three levels of I_F3, the efficiency and load maps and the
cross-check) at the default 21 points. On the 8-core build machine
``benchmarks/theory_sweeps.py`` gave a median of 0.208 s over 7 runs
(0.197 s to 0.226 s) with 26.6 MiB of traced memory. The goal is under one
second.
