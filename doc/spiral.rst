Spiral inductors
================

Every inductor of the driver is the kit's ``inductor2`` PCell of the SG13_dev
library, an octagonal spiral on TopMetal2 with a TopMetal1 underpass, drawn
over a patterned ground shield of Metal1 strips that is tied to VSS. The
project models it with its own lumped subcircuit,
``src/gorharmonic/models/inductor.spice``::

   .subckt inductor p m sub w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1 freq=2.44e9
   + rsh2=rsh_tm2 rsh1=rsh_tm1

``p`` and ``m`` are the PCell's two ends and ``sub`` is the shield. ``w``,
``s``, ``d`` and ``nr_r`` are the PCell's parameters in metres, where ``d`` is
the inner diameter. ``freq`` is the frequency at which the skin effect is
taken. The sheet resistances default to the corner parameters ``rsh_tm2`` and
``rsh_tm1``, which every locked corner sets, so a deck without them stops.
Every bench and ``signoff`` (``[spice] include``) use this one file.
``gorharmonic.spiral`` computes the same values in Python for the sizing.

No field solver has checked this model. It is a closed-form estimate, and
its inductance, loss and capacitance are only as good as the expressions
below.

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
     - current-sheet inductance of an octagon
   * - R
     - sheet resistance of each layer times its length over w, with the skin
       correction, and the temperature coefficient of the two layers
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

Inductance
~~~~~~~~~~

The inductance is the current-sheet expression of "Simple Accurate
Expressions for Planar Spiral Inductances" (S. S. Mohan et al., IEEE Journal
of Solid-State Circuits, 1999) with its octagonal coefficients c1 = 1.07,
c2 = 2.29, c3 = 0 and c4 = 0.19:

   L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2)

with d_avg = (d_out + d_in)/2 and rho = (d_out - d_in)/(d_out + d_in).

Series resistance
~~~~~~~~~~~~~~~~~

The sheet resistance of each layer comes from the corner. The SG13G2 Process
Specification (section 2.13) gives TopMetal2 at 7.5, 11 and 14.5 mohm/sq and
TopMetal1 at 15, 18 and 21 mohm/sq, with 3800 and 3700 ppm/K. The locked
corners set ``rsh_tm2`` and ``rsh_tm1`` at 27 C, and the subcircuit applies
the temperature coefficient with ngspice's temperature (``tc1`` of one
resistor, weighted by the two layers' shares).

The skin correction is the expression of "On-chip spiral inductors with
patterned ground shields for Si-based RF ICs" (C. P. Yue and S. S. Wong, IEEE
Journal of Solid-State Circuits, 1998),

   R = rho l / (w delta (1 - exp(-t / delta)))

with the skin depth delta taken from the typical resistivity at ``freq``.
TopMetal2 is 3 um thick and TopMetal1 2 um (section 2.16 of the same
document, and the kit's process description), so at 2.44 GHz the correction
is 2.02 for TopMetal2 and 1.60 for TopMetal1. Because the correction is taken
at the typical resistivity, R moves in proportion to the corner's sheet
resistance. At 85 C and the high limit a spiral on TopMetal2 has
14.5/11 (1 + 3800e-6 x 58) = 1.61 times its typical resistance at 27 C. Note
that the subcircuit holds R at its value at ``freq``, so its Q at 2f0 and 3f0
is higher than a resistance that rose with frequency would give.

Capacitances
~~~~~~~~~~~~

Yue and Wong give each end of a spiral half of its oxide capacitance. Over a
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
lies where Im Z falls to zero.

Synthesis
---------

``gorharmonic.spiral.synthesise`` finds the geometry of the highest Q at f0
for a target inductance. It tries 1 to 10 turns and widths from 2 um to 30 um
in 0.5 um steps at the least space of 2.1 um, solves the inner diameter for
the inductance on the PCell grid, and keeps only geometries whose outer
diameter fits the limit and whose self-resonance lies above the given
frequency. The sizing asks for 1.2 times 3f0, because L1, L2 and L3 must still
be inductors at 3f0. It fails, and names the target, when nothing fits.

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
   * - L = 1.2566e-6 x 9 x 194.22e-6 x 0.535 x (ln 12.997 + 0.19 x 0.03104)
     - 3.0209 nH
   * - TopMetal2 length, 3.3137 x (3 x 170 + 6 x 12.11)
     - 1930.77 um
   * - TopMetal1 length, 2 leads of 65.2 um and 2 bridges of 38.02 um
     - 206.44 um
   * - skin depth and correction, TopMetal2
     - 1.851 um, 2.020
   * - skin depth and correction, TopMetal1
     - 1.933 um, 1.605
   * - R = 0.011 x 193.077 x 2.020 + 0.018 x 20.644 x 1.605
     - 4.887 ohm
   * - C at each end, 8.854e-12 x 1930.77e-6 x 10e-6 / 2.373e-6 / 2
     - 36.02 fF
   * - C across, 8.854e-12 x 6 x (10e-6)^2 / 0.683e-6
     - 7.78 fF
   * - Z at p, 1 / (1/(4.887 + j 46.32) + j w 43.80 fF)
     - 5.206 + j 47.78 ohm
   * - Q, effective L at f0
     - 9.18, 3.117 nH

``tests/test_spiral.py`` holds these figures against the Python model within
0.1 %, and compares the Python model with an ngspice AC run of the subcircuit
for this geometry and two others (8 turns of 3 um, and one turn of 20 um at a
3 um space). In the run that the tests made, ngspice and Python agreed in
every printed digit (five significant figures) of effective inductance and Q,
against the 2 % that the tests allow. They also agreed at ss_wcs_hot, where
the subcircuit reads the corner's sheet resistances and 85 C.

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
ring around it. It fails on a missing marker, an unreadable layout and a
spiral with no shield.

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
   LB, as Yue and Wong split the oxide capacitance.

The plan reduced each spiral to its pins before Magic ran. That would have
left out the spiral's own capacitance, which ``signoff`` counts when it asks
an own extraction to hold at least half of Magic's, so the turns stay in.
Magic's figure is also a second computation of the model's oxide
capacitance. On the default design (``make extract``) the model gives 123.2,
110.5, 78.5 and 41.7 fF for L1, L2, L3 and LM against Magic's 136.3, 121.2,
86.5 and 45.7 fF. The model lies 9 % to 10 % low because it leaves out the
fringe, and ``tests/test_spiral_cells.py`` holds it within 20 % below
Magic's figure. The same tests measure each built spiral's outer extent and
inner opening on TopMetal2, which equal the model's d_out and d_in within
one 5 nm grid step (they agreed exactly).

With the frame and the PCell's 30 um keep-out around the turns, the four
cells take 0.405 mm2 (``signoff run``, figures), against the 0.5 mm2 that
the specification allows the whole driver.

Limits of the model
-------------------

The model leaves out the current crowding toward the inner edges of a turn,
the resistance of the TopVia2 arrays, the shield's own resistance and the
coupling between spirals. Its lead and bridge lengths follow the PCell's
drawing only roughly. Its skin correction is the one-sided expression above,
which is the pessimistic choice for a strip carrying current on both faces.
The self-resonance of a spiral over the shield is set by the oxide
capacitance to Metal1, which is why the synthesis stops short of the widest
traces.
