Spiral inductors
================

Every inductor of the driver is the kit's ``inductor2`` PCell of the SG13_dev
library, an octagonal spiral on TopMetal2 with a TopMetal1 underpass, drawn
over a patterned ground shield of Metal1 strips that is tied to VSS. The
project models it with its own lumped subcircuit,
``src/gorharmonic/models/inductor.spice``::

   .subckt inductor p m sub w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1
   + lind=inductor_lind_not_given rsh2=rsh_tm2 rsh1=rsh_tm1 ends=1

``p`` and ``m`` are the PCell's two ends and ``sub`` is the shield. ``w``,
``s``, ``d`` and ``nr_r`` are the PCell's parameters in metres, where ``d`` is
the inner diameter. ``lind`` is the DC inductance of the drawn spiral in
henries, and you must give it on every instance (see "The inductance on
every netlist line"). The sheet resistances default to the corner parameters ``rsh_tm2``
and ``rsh_tm1``, which every locked corner sets, so a deck without them
stops. ``ends=0`` drops the capacitance from each end to the shield, for an
extracted netlist that carries it already. Every bench and ``signoff``
(``[spice] include``) use this one file. ``gorharmonic.spiral`` computes the
same values in Python for the sizing.

No field solver has checked this model. It is a closed-form estimate, and
its inductance, loss and capacitance are only as good as the expressions
below. One measured inductor has been compared with it (see "Comparison with
a measured inductor").

The model
---------

The subcircuit is a series L and R between the ends, a capacitance across the
ends for the underpass overlap, and an oxide capacitance from each end to the
shield.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
   * - L
     - ``lind``, the DC inductance of the drawn path by segment sums, less
       the ladder's own DC inductance
   * - R
     - DC resistance of each layer, its sheet resistance times its length
       over w, in series with an R-L ladder per layer for the skin loss
   * - C across
     - epsilon over the TopMetal1 to TopMetal2 gap, times w^2 at each place
       where TopMetal1 passes under a turn
   * - C at each end
     - half of epsilon times the TopMetal2 area over the gap to Metal1

Geometry
~~~~~~~~

The model takes ``w``, ``s`` and ``d`` exactly as the PCell draws them. It
rounds ``w`` and ``d`` down to 10 nm and ``s`` to 5 nm, as the PCell's own grid
function does, and it refuses an inner diameter below the PCell's least value
for the width, space and turn count, because the PCell would silently draw a
larger spiral. It also refuses ``w`` below 2 um and ``s`` below 2.1 um, the
PCell's minimum. Each turn of the PCell is 10 nm wider than w + s, so

   d_out = d + 2 w + 2 (nr_r - 1)(s + w + 0.01 um)

across the flats, and d_in = d. The TopMetal2 length is the centre-line
perimeter of every turn, 8 tan(pi/8)(d_k + w) for the turn of inner diameter
d_k, plus both leads when there is one turn. With two or more turns the leads
run on TopMetal1, as the PCell draws them, and each crossing between turns
adds a TopMetal1 bridge. TopMetal1 passes under a turn 3 (nr_r - 1) times.
These lengths set the resistance and the capacitances.

For the inductance the model follows the PCell's drawn current path as
centre lines (``spiral.centre_lines``). The lead of LA runs on TopMetal1 (on
TopMetal2 for one turn) from the pin up to the innermost turn. Each turn is
a regular octagon of apothem (d_k + w)/2, drawn as two halves that end
``via_offset`` from the axis at the top and, from the second turn out, at the
bottom. The halves are joined across the top or the bottom by a TopMetal2
crossing, with the TopMetal1 crossing of the other path 5.3 um under it (the
oxide and layer thicknesses of the kit's process description). The outermost
turn closes on a TopMetal2 bar, and the path comes back along the other
halves to LB. Vias are left out. ``tests/test_segments.py`` checks the path
against the built spiral cells: its TopMetal2 length times w lies within
0.8 % of the drawn TopMetal2 area of every cell, and its TopMetal1 length
times w, plus one w by w landing at each end of a TopMetal1 crossing and
half a landing at each lead, within 1.5 % of the drawn TopMetal1 area.

Inductance
~~~~~~~~~~

The inductance is the partial inductance of the drawn path by the method of
"Design of Planar Rectangular Microelectronic Inductors" (H. M. Greenhouse,
IEEE Transactions on Parts, Hybrids, and Packaging, 1974): the path is cut
into straight segments, and L is the sum of every segment's self
inductance and of the mutual inductance of every pair of segments, both
ways, with the sign of the angle between their currents.
``gorharmonic.segments`` computes the sums, and ``spiral.drawn_inductance``
applies them to a geometry, caching each snapped geometry.

* The self term of a segment of length l is the double integral of Neumann's
  formula over the segment at the geometric mean distance g of its
  rectangular cross section, g = 0.2235 (w + t) ("Inductance
  Calculations", F. W. Grover, 1946):
  L = (mu0 / 2 pi)(l asinh(l / g) - sqrt(l^2 + g^2) + g).
* Two parallel segments take Grover's closed form for parallel filaments.
  Where they lie side by side in one plane with the same width, their
  distance is the geometric mean distance of two thin strips, which is
  6 % below the centre distance for neighbouring turns of w = 12 um and
  s = 3 um.
* Two segments at an angle take Neumann's integral, closed along one segment
  and by Gauss-Legendre quadrature along the other.
* Two segments that meet at a corner belong to one strip, so their kernel
  is softened by the strips' geometric mean distance, 1 / sqrt(r^2 + g^2),
  as the self term is. A straight strip cut into two then sums exactly to
  the self term of the whole.

The current-sheet expression of "Simple Accurate Expressions for Planar
Spiral Inductances" (S. S. Mohan et al., IEEE Journal of Solid-State
Circuits, 1999) with its octagonal coefficients c1 = 1.07, c2 = 2.29, c3 = 0
and c4 = 0.19 is kept as a comparison (``spiral.sheet_inductance``):

   L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2)

with d_avg = (d_out + d_in)/2 and rho = (d_out - d_in)/(d_out + d_in). It
reads 4.6 % to 6.4 % above the segment sums for the spirals that the
synthesis chooses, and 9.0 % above the measured octagon (see "Comparison with
a measured inductor"), where the segment sums read 2.3 % above it.

``tests/test_segments.py`` holds the segment sums against closed forms:

.. list-table::
   :header-rows: 1

   * - Case
     - Closed form
     - Segment sums
   * - circular loop of R = 100 um, round wire of 1 um radius, as a 64-,
       128- and 256-gon
     - mu0 R (ln(8 R / a) - 7/4) = 620.102 pH
     - 619.620, 620.348 and 621.614 pH (-0.08 %, +0.04 %, +0.24 %)
   * - coaxial loops of 100 and 80 um, 10 um apart
     - Maxwell, 168.855 pH
     - 168.817 pH (-0.02 %)
   * - coaxial loops of 100 and 100 um, 50 um apart
     - Maxwell, 111.261 pH
     - 111.218 pH (-0.04 %)
   * - coplanar loops of 50 um, 1000 um and 3000 um apart
     - dipole limit -mu0 A1 A2 / (4 pi r^3)
     - +0.57 % and +0.06 %, the difference falling with (R / r)^2
   * - straight strip, 2 mm by 10 um by 3 um
     - Grover's bar formula, 2492.22 pH
     - 2491.56 pH (-0.03 %)

The same tests hold the mutual inductance of far segment pairs against a
double quadrature of Neumann's integral within 1e-6, the strips' mean
distance against a quadrature within 1e-9, and the sign of two coplanar
loops side by side (negative) and its flip when one loop is reversed or
mirrored.

Coupling between spirals
~~~~~~~~~~~~~~~~~~~~~~~~

The same segment sums give the mutual inductance M between two spirals, so
self and mutual inductance come from one code. ``gorharmonic.coupling`` takes
each spiral's drawn centre lines in the PCell's own frame, moves them by the
orientation and position at which the driver layout places the cell, and sums
Neumann's mutual terms between every filament of one spiral and every
filament of the other. The current runs from LA to LB in each spiral, so a
positive M means that currents entering both LA pins link the same way. Before
it sums, the estimate places the model's two lead ends and requires them to
fall within 0.01 um of the layout's LA and LB labels, so a model frame that
differs from the drawn cell fails instead of giving a wrong sign.

The coupling coefficient is written against the two series inductors, each
``lind`` less its skin ladder's DC inductance at the typical sheet
resistance, because that is the inductor that a K element couples in the
subcircuit:

   k = M / sqrt(L_series,1 L_series,2)

A k written against ``lind`` would carry 5 % to 8 % less M. At a TopMetal
corner the ladder moves with the sheet resistance, so the series inductor and
with it the M that a fixed k carries move by under 0.5 %.

``make extract`` prints M and k for every pair as drawn. The committed
back-annotation holds the values below (``make extract`` of the change that
coupled the spirals, before the sizing took them in; the re-sized driver's
extraction differs from them by under 3 %):

========  ========  ========  ===========
Pair      M (pH)    k         k on lind
========  ========  ========  ===========
L1, L2    +10.11    +0.0026   +0.0024
L1, L3    -79.61    -0.0198   -0.0184
L1, LM    +10.26    +0.0020   +0.0019
L2, L3    +11.72    +0.0024   +0.0022
L2, LM    -77.51    -0.0123   -0.0113
L3, LM    +23.74    +0.0036   +0.0033
========  ========  ========  ===========

The two cells of one column sit 12 um apart, so L1 with L3 and L2 with LM
couple most. ngspice reaches an inductor inside a subcircuit instance only
from the deck's top level (a K line inside ``classf_driver`` that names
``xl1.xl.lseries`` stops with "coupling to non-existent inductor"), and
``signoff`` hands the benches a copy of the extracted netlist that keeps its
subcircuits and drops any top-level line. The ``tran``, ``net`` and
``stability`` benches therefore write the K elements at the top level of
their own decks, from the ``[spirals]`` table of the back-annotation file
beside the design, and find each series inductor by its expanded name in the
netlist they were given: ``l.xdut.xl1.lseries`` in the schematic and
``l.xdut.xl1.xl.lseries`` in the extracted driver. A netlist in which a
spiral cannot be found, or whose spiral model does not start at its cell's
first port, stops the bench. The schematic and the extracted driver
therefore carry the same couplings, and so does the sizing, which reads the
same table.

No field solver has checked the couplings. They rest on the segment sums
(checked against Maxwell's coaxial-loop form and the coplanar dipole limit in
``tests/test_segments.py``) and on the drawn placement. The shields under the
spirals and the substrate are not in the estimate; a patterned shield is
slotted so that it carries little eddy current, and the estimate is taken
as it is. ``tests/test_coupling.py``
``test_ngspice_carries_the_estimated_mutual_inductance`` drives L1 of four
extracted-style spiral cells placed as the driver places them with 1 A at
10 MHz and reads M from each open secondary's voltage: L1 with L2, L3 and LM
read +10.110 pH, -79.608 pH and +10.259 pH, within 0.01 % of the estimate,
and the same deck with k written against ``lind`` reads L1 with L3 at 0.930
of the estimate, which the 1 % bar fails.

Series resistance
~~~~~~~~~~~~~~~~~

The DC resistance of each layer is its sheet resistance times its length
over w. The SG13G2 Process Specification (section 2.13) gives TopMetal2 at
7.5, 11 and 14.5 mohm/sq and TopMetal1 at 15, 18 and 21 mohm/sq, with 3800
and 3700 ppm/K. The locked corners set ``rsh_tm2`` and ``rsh_tm1`` at 27 C.
A spiral of one turn has no TopMetal1, and a 1e-6 ohm resistor stands in for
it in the subcircuit and in Python, because ngspice refuses a zero resistor.

The skin loss is the single-layer case (m = 1) of "Effects of eddy currents
in transformer windings" (P. L. Dowell, Proceedings of the IEE, 1966). It is
the exact one-dimensional solution for a strip whose field lies at one face,
R_ac / R_dc = Re(x coth x) with x = (1 + j) t / delta, which gives

   F(D) = D (sinh 2D + sin 2D) / (cosh 2D - cos 2D)

with D = t / delta = sqrt(f / f_s). The skin frequency f_s = R_sheet /
(pi mu0 t) is the frequency at which the layer is one skin depth thick. It is
taken at the typical sheet resistance, which gives 928.8 MHz for TopMetal2
(3 um) and 2279.7 MHz for TopMetal1 (2 um), with the thicknesses of section
2.16 of the same document and of the kit's process description (printed by
``tests/test_spiral.py::test_hand_model``). F(1) = 1.085636
(``tests/test_spiral.py::test_factor_at_one_skin_depth_by_hand``), and near
DC F = 1 + 4 D^4 / 45, which the Python model uses below D = 1e-3 because
the closed form loses its digits there.

A single resistor can hold F at one frequency only, so the subcircuit builds
F from an R-L ladder on each layer, in which three parallel R-L pairs follow
the DC resistor in series. A pair of weight k and corner f_k adds
k R_dc (f/f_k)^2 / (1 + (f/f_k)^2) to the resistance, so the loss follows
frequency in AC and transient runs alike.

.. list-table::
   :header-rows: 1

   * - Pair
     - Corner f_k
     - Weight k (of R_dc)
   * - a
     - 5 f_s
     - 2.022
   * - b
     - 20 f_s
     - 2.2461
   * - c
     - 80 f_s
     - 7.5994

The weights (``spiral.LADDER``) are a nonnegative least-squares fit of the
relative error to F(sqrt(u)), with u = f / f_s on 2000 points spaced
geometrically from 1e-3 to 80 and a weight of 1/F.
``tests/test_spiral.py::test_ladder_constants_are_the_fit`` repeats the fit
with scipy's ``nnls`` and requires the constants within 1e-4. It printed
2.02197, 2.24615 and 7.59939, and on a grid ten times finer the ladder's
worst error to F was -0.351 % at u = 33.4. The fit ends at 80 f_s, which is
74.3 GHz for TopMetal2 and 182 GHz for TopMetal1. Up to 74.3 GHz the
worst error of the hand geometry's ladder (below) to its expression was
+0.280 % (``tests/test_spiral.py::test_model_ladder_follows_the_expression``).

Each pair also carries an inductance, k R_dc / (2 pi f_k), of which
1 / (1 + (f/f_k)^2) appears in series at f. The series inductor is ``lind``
less the whole of this ladder inductance, so the inductance between the ends
equals ``lind`` at DC and falls a little as the skin depth falls (see
"Limits of the model"). A deck that leaves ``lind`` out stops on the
undefined parameter ``inductor_lind_not_given``
(``tests/test_spiral.py::test_subcircuit_needs_lind``).

The R and L of every pair carry the layer's temperature coefficient
(``tc1``), so the corners stay where the skin depth at the typical
resistivity put them, and the ladder's excess over R_dc scales with
1 + tc (T - 27 C) exactly, as R_dc does. Because f_s is taken at the typical
resistivity, the whole series resistance, DC and skin loss alike, moves in
proportion to the corner's sheet resistance. At 85 C and the high limit a
spiral of one turn on TopMetal2 has 14.5/11 (1 + 3800e-6 x 58) = 1.61 times
its typical resistance at 27 C
(``tests/test_spiral.py::test_resistance_at_the_high_corner_by_hand``
printed 1.608709).

``gorharmonic.spiral`` gives the ladder's resistance (``Model.resistance``)
and that of the expression itself (``Model.expected_resistance``). The
series branch of the subcircuit, read in an ngspice AC run as 1 / i of the
series inductor with ``m`` grounded and ``ends=0``, lay within -0.265 % to
+0.214 % of the expression at f0, 2f0 and 3f0 for the three geometries of
the tests (printed by
``tests/test_spiral.py::test_subcircuit_resistance_follows_the_expression``,
which allows 10 %).

Capacitances
~~~~~~~~~~~~

"On-chip spiral inductors with patterned ground shields for Si-based RF
ICs" (C. P. Yue and S. S. Wong, IEEE Journal of Solid-State Circuits, 1998)
gives each end of a spiral half of its oxide capacitance. Over a
patterned ground shield the substrate under it is replaced by the shield, so
the oxide capacitance goes to the shield. The dielectric between the top of
Metal1 and the bottom of TopMetal2 comes from the kit's process description
(``libs.tech/parasitics/itf/sg13g2_typ.itf``), 9.73 um of oxide with a
relative permittivity of 4.1, which gives 3.73 aF/um2. The layer thicknesses
of section 2.16 of the specification add up to 9.77 um. The TopMetal1 to
TopMetal2 gap of 2.8 um gives 12.96 aF/um2 for the overlap, against 13 aF/um2
in section 2.17.

Q and self-resonance
~~~~~~~~~~~~~~~~~~~~

Q and the self-resonant frequency are those of the one-port seen at ``p``
with ``m`` and the shield grounded: Q = Im Z / Re Z, and the self-resonance
lies where Im Z falls to zero. Because the ladder's R and L change with
frequency, the self-resonance is found by a root search on the imaginary
part of the admittance.

Synthesis
---------

``gorharmonic.spiral.synthesise`` finds the geometry of the highest Q at f0
for a target inductance at f0, the working inductance that the network
asks for. It tries 1 to 10 turns and widths from 2 um to 30 um in 0.5 um
steps at the least space of 2.1 um. For each it bisects the inner diameter
on the current-sheet expression, which is cheap, and estimates Q with that
inductance. The four leading geometries by that estimate are then moved
onto the segment sums (``spiral.refined``): secant steps on d bring the
model's working inductance, with the ladder at f0, within 0.1 % of the
target on the PCell grid. Only these are judged again for the outer
diameter, Q and the self-resonance, and the best is kept. The sizing asks
for a self-resonance of 1.2 times 3f0, because L1, L2 and L3 must still be
inductors at 3f0. The synthesis fails, and names the target, when nothing
fits.

``tests/test_spiral.py::test_synthesis_against_a_brute_force_search`` places
every geometry of a reduced grid (widths of 6, 8, 10 and 12 um, 2 to 4 turns)
on the segment sums alone and keeps the best Q. For 4 nH within 300 um it
chose 3 turns of 10 um at d = 216.86 um with Q 12.9821, and the synthesis
3 turns of 10 um at d = 216.89 um with Q 12.9826. For 1.5, 3.6, 6.3 and
8.5 nH the refined geometry lay within -0.06 % to -0.02 % of the target,
where the current sheet read 4.6 % to 6.4 % high
(``tests/test_spiral.py::test_refined_geometry_meets_the_target``).

Hand calculation
----------------

Take w = 10 um, s = 2.1 um, d = 160 um and three turns at 2.44 GHz and the
typical corner.

.. list-table::
   :header-rows: 1

   * - Step
     - Value
   * - d_out = 160 + 20 + 4 x 12.11
     - 228.44 um
   * - d_avg, rho
     - 194.22 um, 0.17619
   * - current-sheet L, 1.2566e-6 x 9 x 194.22e-6 x 0.535 x (ln 12.997 +
       0.19 x 0.03104), a comparison only
     - 3.0209 nH
   * - ``lind``, the segment sums over 35 segments of the drawn path
     - 2.8503 nH
   * - TopMetal2 length, 3.3137 x (3 x 170 + 6 x 12.11)
     - 1930.77 um
   * - TopMetal1 length, 2 leads of 65.2 um and 2 bridges of 38.02 um
     - 206.44 um
   * - R_dc, TopMetal2, 0.011 x 193.077
     - 2.1238 ohm
   * - R_dc, TopMetal1, 0.018 x 20.644
     - 0.37159 ohm
   * - f_s, t / delta, delta and F, TopMetal2
     - 928.8 MHz, 1.6208, 1.851 um, 1.4877
   * - f_s, t / delta, delta and F, TopMetal1
     - 2279.7 MHz, 1.0346, 1.933 um, 1.0976
   * - R by the expression, 2.1238 x 1.4877 + 0.37159 x 1.0976
     - 3.5674 ohm
   * - R by the ladder at f0
     - 3.5586 ohm, 0.25 % below the expression
   * - C at each end, 8.854e-12 x 1930.77e-6 x 10e-6 / 2.373e-6 / 2
     - 36.02 fF
   * - C across, 8.854e-12 x 6 x (10e-6)^2 / 0.683e-6
     - 7.78 fF
   * - ladder inductance at DC, series inductor 2.8503 - 0.2385
     - 2.6118 nH
   * - working inductance at f0, the series branch's reactance over omega
     - 2.8173 nH
   * - Z at p, 1 / (1/(3.5586 + j 43.19) + j w 43.80 fF)
     - 3.7743 + j 44.472 ohm
   * - Q, effective L at f0
     - 11.78, 2.901 nH

The segment sum cannot be followed by hand. The closed-form loops above
stand in for it. ``tests/test_spiral.py::test_hand_model`` holds these
figures against the Python model within 0.1 %, and the ladder's difference from the expression
within 0.01 points (it printed -0.247 %).
``tests/test_spiral.py::test_subcircuit_agrees_with_python`` compares the
Python model with an ngspice AC run of the subcircuit at f0, 2f0 and 3f0 for
this geometry and two others (8 turns of 3 um, and one turn of 20 um at a
3 um space), and requires the port impedance within 1e-6.
In the run that the tests made, ngspice and Python agreed in all ten printed
digits for both spirals of several turns, and in nine of them for the spiral
of one turn. ``tests/test_spiral.py::test_subcircuit_at_the_hot_high_corner``
found the same agreement at ss_wcs_hot, where the subcircuit reads the
corner's sheet resistances and 85 C.

Comparison with a measured inductor
-----------------------------------

The testcase "Octagon Inductor L3_2n0" of "Using OpenEMS with IHP SG13
(Python Interface)", version 1.0, comes with measured two-port data of one
octagonal inductor in SG13G2. Two dies were measured and de-embedded to the
inductor itself. The spiral has 2 turns of w = 12 um at
s = 3 um around an inner diameter of 200 um (254 um outer) on TopMetal2,
with a TopMetal1 underpass and no ground shield. The figures derived from
that data are held in ``tests/fixtures/octagon_l3_2n0.json``, which
``make fixtures MEASUREMENTS=<folder>`` copies from the published
measurements.

``tests/test_spiral.py::test_octagon_against_the_measurement`` computes the
model at that geometry (d_out 254.02 um, printed by
``tests/test_spiral.py::test_fixture_is_the_octagon``) at the measured
2.455 GHz, the typical corner and 27 C, and with the end
capacitance off, because the testcase has no shield. With the ends off, -1/Y12 of the model is
the series branch in parallel with the across capacitance, and the
single-ended Q from Y11 with the other port grounded is Im Z / Re Z of the
same one-port. The test reads the ladder, which is what every simulation
sees. The error of each figure is taken against the value of each die, and
the worst counts. The figures below were printed by that test.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured
     - Model
     - Worst error
     - Bound
     - Result
   * - single-ended Q at 2.455 GHz
     - 12.64 to 12.70
     - 11.23
     - -11.6 %
     - 15 %
     - met
   * - series L at 2.455 GHz
     - 1.658 nH to 1.661 nH
     - 1.697 nH
     - +2.3 %
     - 5 %
     - met
   * - series R at 2.455 GHz
     - 1.850 ohm to 1.883 ohm
     - 2.331 ohm
     - +26.0 %
     - 15 %
     - missed
   * - series R at 0.1, 0.2, 0.3 and 0.4 GHz
     - 1.48 ohm to 1.51 ohm
     - 1.624 ohm to 1.646 ohm
     - +11.2 %
     - 10 %
     - missed

The model's DC inductance there is 1.7147 nH by the segment sums and
1.8070 nH by the current sheet, which reads the measurement 9.0 % high.
Before the segment sums the model held the current-sheet value at 2.455 GHz
(1.811 nH, +9.2 %) and read Q at 11.98, -5.6 %, which was only right because
that inductance was high. The two misses stand as rows of ``signoff/pending``
(``gorharmonic:spiral:octagon_r_f0`` and
``gorharmonic:spiral:octagon_r_low``). The test requires that each row
states the figure it computes, and it fails when a bound is met while its row
is still there. The loss at 2.455 GHz reads 26 % high, which is the
pessimistic side. Most of the miss at 0.1 GHz to 0.4 GHz comes from the DC
resistance. With the typical sheet resistances the model gives 1.623 ohm at
DC, which is already 7.5 % to 9.7 % above the measured R, and the skin loss
up to 0.4 GHz takes the point against the lower die past 10 %.

The same test prints three other skin expressions for contrast, computed
from the model's DC resistances, skin frequencies, inductance and
capacitances (``lind`` in place of the ladder's inductance): the one-face
exponential of Yue and Wong,
t / (delta (1 - exp(-t / delta))), the two-face exponential, which takes
each face t/2 deep, and the exact symmetric slab with current at both faces,
Re(x coth x) with x = (1 + j) t / (2 delta).

.. list-table::
   :header-rows: 1

   * - Expression
     - R at 0.1 GHz
     - R at 0.4 GHz
     - R at 2.455 GHz
     - L at 2.455 GHz
     - Q at 2.455 GHz
   * - measured
     - 1.48 to 1.51 ohm
     - 1.48 to 1.51 ohm
     - 1.850 to 1.883 ohm
     - 1.658 to 1.661 nH
     - 12.64 to 12.70
   * - Dowell, single layer (ladder)
     - 1.624 ohm, +9.8 %
     - 1.646 ohm, +11.2 %
     - 2.331 ohm, +26.0 %
     - 1.697 nH, +2.3 %
     - 11.23, -11.6 %
   * - Yue and Wong, one face
     - 1.888 ohm, +27.6 %
     - 2.179 ohm, +47.3 %
     - 3.198 ohm, +72.8 %
     - 1.719 nH, +3.7 %
     - 8.290, -34.7 %
   * - exponential, two faces
     - 1.752 ohm, +18.4 %
     - 1.888 ohm, +27.6 %
     - 2.338 ohm, +26.4 %
     - 1.719 nH, +3.7 %
     - 11.34, -10.7 %
   * - symmetric slab
     - 1.623 ohm, +9.7 %
     - 1.625 ohm, +9.8 %
     - 1.685 ohm, -10.5 %
     - 1.719 nH, +3.7 %
     - 15.73, +24.5 %

Dowell's single-layer expression was chosen because it is the best named
expression found that keeps the loss on the pessimistic side above f0. The
one-face exponential, which the model used before, reads R 73 % high and Q at
0.65 of the measured value. The two-face exponential reads about the same R
at 2.455 GHz, but the excess loss of both exponentials rises in proportion
to t / delta from DC, whereas that of the exact solutions rises with its
fourth power, so their loss runs 18 % to 47 % high at 0.1 GHz to 0.4 GHz.
The symmetric slab meets the bound on R at 2.455 GHz, but it reads Q 24 % above the measurement, which is
optimistic for a sizing that depends on Q.

This 2-turn hollow octagon without a shield is one geometry. It checks
neither the proximity loss of the multi-turn spirals that the sizing chooses
(3 to 5 turns on the default design, 5 to 8 turns at 0.6 V and 500 ohm) nor
the capacitance to the shield, and no field solver has checked the model.
The inductance of the 3- to 6-turn spirals rests on the segment sums and
their closed-form checks above, not on a measurement.

The spiral cells
----------------

``make layout`` draws one cell for each spiral of the sizing record
(``spiral_l1``, ``spiral_l2``, ``spiral_l3`` and ``spiral_lm``) with
``layout/spirals.py``. Each cell holds the ``inductor2`` PCell with the
record's w, s, d and turn count, and the ground shield under it.

The shield covers the PCell's IND marker. It is cut along both diagonals
into four sectors, and in each sector 4 um Metal1 strips with 0.5 um slots run
across the spiral's edges, so the shield carries no current around the
spiral. The strips end on a 3 um Metal1 frame around the marker. The frame is
open at its bottom-left corner, so no closed loop forms. A substrate tie under
the left side of the frame holds the substrate under the spiral at VSS as
well, which is the third terminal that the kit's LVS deck gives the inductor.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Description
   * - LA, LB
     - TopMetal1 (TopMetal2 for one turn)
     - the spiral's ends, at the PCell's leads
   * - VSS
     - Metal1
     - shield and substrate

``make shield`` runs ``layout/shield_check.py`` on every cell. For every IND
marker it requires Metal1 under at least 80 % of the marker, every piece of
it tied to a VSS label, and no hole in any of them, because a hole means a
ring around it. The shield must also be slotted, because a solid plate
carries the eddy currents that the slots are there to stop. The check
shrinks the Metal1 under the marker by 2.005 um (half a 4 um strip and one
5 nm grid step) with square corners, and any area left fails the marker as
"shield not slotted". Strips up to 4.01 um wide pass, and the square corners
keep a strip that meets the frame in a T or an L from leaving area behind.
It fails on a missing marker, an unreadable layout and a spiral with no
shield.

Extraction
~~~~~~~~~~

Magic cannot extract ``inductor2``, so ``make extract`` writes each cell's
netlist with ``gorharmonic.extraction``, and ``signoff`` names it as the
cell's ``extracted``:

#. The kit's KLayout LVS deck extracts the inductor device with w, s, d and
   turns as drawn (for example s = 2.093 um for 2.1 um).
#. Magic extracts the flattened cell for capacitance. It reads the spiral's
   turns as one wire, so it gives the capacitance of the whole spiral to the
   shield.
#. The netlist holds the device with ``ends=0``, so the subcircuit drops its
   own end capacitance, and Magic's capacitance split in half between LA and
   LB, as Yue and Wong split the oxide capacitance. Its ``lind`` is computed
   from the device's own extracted w, s, d and turns.

The plan reduced each spiral to its pins before Magic ran. That would have
left out the spiral's own capacitance, which ``signoff`` counts when it asks
an own extraction to hold at least half of Magic's, so the turns stay in.
Magic's figure is also a second computation of the model's oxide
capacitance. On the default design (``make extract``, 0.45 V and 200 ohm)
the model gives 123.2, 110.5, 86.6 and 81.5 fF for L1, L2, L3 and LM
against Magic's 136.3, 121.2, 94.2 and 90.0 fF. The model lies 8 % to 10 %
low because it leaves out the fringe, and ``tests/test_spiral_cells.py``
holds it within 20 % below Magic's figure. The same tests measure each built spiral's outer extent and
inner opening on TopMetal2, which equal the model's d_out and d_in within
one 5 nm grid step (they agreed exactly).

With the frame and the PCell's 30 um keep-out around the turns, the four
cells take 0.449 mm2 on the default design (``signoff run`` of the change
that brought the segment-sum inductance, figures: 132640, 133970, 86289 and
95735 um2 for L1, L2, L3 and LM; 0.455 mm2 before it), against the 0.5 mm2
that the specification allows the whole driver as a stretch row.

The inductance on every netlist line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff``'s LVS compares the inductor by w, s, d, nr_r and m and drops
every other parameter, so it cannot see a wrong ``lind`` (a spiral cell whose
``lind`` belongs to another geometry passes LVS). A parameter named ``l``
would be kept as a device size and fail LVS on every spiral cell, which is
why the inductance is named ``lind``.

So no writer copies the inductance from the sizing record. Every writer of a
netlist (``generators/spirals.py``, ``generators/classf_driver.py``, the
spirals' own extraction in ``gorharmonic.extraction`` and the coil lines of
the AC bench) computes ``lind`` from the w, s, d and nr_r on its own line
through one function, ``spiral.line_inductance``. The generators run in a
venv without the package and import the spiral layer by path, as
``layout/spirals.py`` does.

``make lindcheck`` (part of ``make all``) runs
``python -m gorharmonic.lindcheck`` on every written netlist: it re-derives
``lind`` for every inductor line and fails on a difference over 0.1 %, on a
line without ``lind``, on a line it cannot read, on a missing file and on a
file with no inductor line. On the default design it read 12 inductor lines
in 9 files, none failed (``make`` of the change that brought the segment
sums), and 16 lines in 10 files once the driver's extracted netlist joined
them (``make`` of the change that brought the layout). The KLayout deck extracts
the space of a drawn 2.1 um spiral as 2.093 um, a 5 nm grid step of the
octagon's diagonal; ``line_inductance`` reads a space within 10 nm below
2.1 um as 2.1 um, and refuses one further below, since the PCell cannot draw
it.

Limits of the model
-------------------

The skin loss assumes that the field lies at one face of each strip. That
overstates the loss of an isolated strip that carries current at both faces,
and it leaves out the proximity loss of neighbouring turns and the current
crowding toward the inner edges of a turn, which grow with the turn count.
The measured 2-turn octagon shows the loss 26 % high at 2.455 GHz (see
"Comparison with a measured inductor"), and no measurement checks a spiral
of many turns.

The ladder's inductance falls with frequency, so the series inductance is
``lind`` at DC and less above it. For the hand geometry it is 2.8503 nH near
DC, 2.8499 nH at f0/10, 2.8173 nH at f0, 2.7686 nH at 2f0 and 2.7364 nH at
3f0 (printed by
``tests/test_spiral.py::test_series_inductance_at_dc_is_the_segment_sum``),
so a transient sees the harmonics' inductance up to 4.0 % below ``lind``. The
ladder is fitted up to 80 f_s only.

The skin frequency is taken at the typical resistivity and 27 C, so the
corners of the ladder do not move with the corner's sheet resistance or with
temperature, although a higher resistivity deepens the skin depth. The model
also leaves out the resistance of the TopVia2 arrays and the shield's own
resistance. Its lead and bridge lengths for the resistance follow the PCell's
drawing only roughly. The segment sums take every strip as a filament at its
centre line, with uniform current, so they leave out the current crowding
toward the inner edges of a turn at high frequency and any image current in
the shield. The self-resonance of a spiral over
the shield is set by the oxide capacitance to Metal1, which is why the
synthesis stops short of the widest traces.
