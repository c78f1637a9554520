Sizing the output network
=========================

``gorharmonic size`` turns f0, the device's drain capacitance and your choice
of C2 into the harmonic network of "Novel Integrated Class F Power Amplifier
Design for RF Power Infrastructure Applications" (section IV.B, equations (23)
to (32)) and a low-pass L-section to the 50 ohm output. It checks the result
with an ngspice AC run and with scikit-rf, and writes every value into the
sizing record, ``build/sizing/classf_driver.json``. Later stages read the
record, so you never type a value twice. ``make`` rebuilds it, and you should
never edit it by hand.

The network
-----------

The network has three resonant blocks. Block 1 is a series L1-C1 branch from
the drain to ground. Block 2 is a parallel L2-C2 tank in series with C3
between the drain and the load node. Block 3 is the shunt inductor L3. In the
paper's form L3 sits at the load node. An integrated driver needs its own drain
feed, so the driver uses a drain-fed form. L3 moves to the drain, its cold end
goes to VDD_PA, and Block 1 is re-solved so that the 3f0 open still holds.

.. list-table::
   :header-rows: 1

   * - Element
     - Paper form
     - Drain-fed form
   * - L1
     - 1/(5 C_ds w0^2)
     - 4/(15 C_ds w0^2)
   * - C1
     - 5 C_ds/4
     - 15 C_ds/16
   * - L2
     - 1/(9 C2 w0^2)
     - 1/(9 C2 w0^2)
   * - C3
     - 8 C2
     - 8 C2
   * - L3
     - 3/(8 C_ds w0^2)
     - 4/(9 C_ds w0^2)

In both forms Block 1 is a series short at 2f0 and the tank is open at 3f0.
At f0 the tank and C3 form a series short, so the drain sees R_load, and L3
resonates what capacitance is left. At 3f0 Block 1 is inductive, and together
with L3 it resonates with C_ds.

The current-generator plane
---------------------------

The equations need C_ds, the fixed capacitance at the current-generator plane.
The record keeps it apart from C_dev, the device's own drain capacitance, by
name:

   C_ds = C_dev + C_spiral + C_wire + C_pad

C_spiral is the capacitance of the three spiral ends on the drain (L1, L2 and
L3) and the capacitance across L3, whose far end is at AC ground. C_wire is
the drain wiring, from the back-annotation where there is one (see Wiring
below). C_pad is a cap_cmim that is solved last.
The tool fails when C_pad would be negative, and names the capacitances that
used up C_ds. The design gives the C_ds of the closed form. Once the spirals'
own capacitance is in, L3 and C_pad are solved for the f0 resonance and the
3f0 open, so the C_ds that is built differs from it, and the record keeps
both (``c_ds_f`` and ``c_ds_built_f``). The ``tran`` bench's drain figures and the ``net`` bench read C_dev of their own corner
from the record, because the probe at the finger terminals carries only the
device.

The spirals come from the spiral model (see the spiral page), so every spiral
brings its own series resistance, the capacitance across its ends and the
capacitance of each end to the shield. The re-solve takes them all in:

#. L1 and L3 start from the closed form of C_ds, and each is synthesised as
   a spiral.
#. L2 is synthesised for C2 plus its own overlap, so the tank still opens at
   3f0.
#. C1 is solved so that L1, with its own capacitance, and C1 are a series
   short at 2f0. The capacitance at the L1-C1 node is taken out of C1.
#. The tool works out the impedance that the load node must show for the
   drain to see exactly R_load through the tank, the tank node and C3. LM is
   synthesised for the lossy L-section, and the L-section's MIM and C3 are
   then solved for the LM that was made. C3 is started 10 % below 8 C2, so
   that the solution lies on the inductive side of the L-section's peak.
#. L3 and C_pad are solved together, so that C_pad resonates the drain at f0
   and the drain is open at 3f0 with the spirals' own capacitance. C_pad is
   then moved so that the two MIM corners sit at equal and opposite phases.

A spiral is drawn on the PCell grid, so its inductance is not exactly the one
asked for. The MIMs, which take any value, absorb the difference.

The device
----------

The tool reads C_dev from an ngspice operating point of ``sg13_lv_nmos`` at
the drain supply and the class-B gate bias, as the sum of the PSP values
``cdd``, ``cjd`` and ``cgdol``. The sum is checked, not each term, because
``cdd`` can read a fraction of an attofarad below zero at a high drain bias
while the total is about 20 fF. A second run reads Im(Y22)/omega at f0 at
the same bias, and the two must agree within 5 %. C_dev is read at every
corner of the locked limits, in parallel runs of one thread each. A drain
supply above the maximum drain-source voltage that the kit's MOS corner
library states for the device (1.5 V) is refused with that rating named.

The width is sized for the peak current of the class-F point that swings the
drain from the knee to the supply's flat top,

   I_m = 2 (2/sqrt(3)) (V_DD_PA - V_k) / R_drain

where R_drain is the real part of the f0 load that the drain sees. The
current that the device must carry is the pulse's true peak, which the tool
reads from the theory's class-F point (exactly I_m there, because its pulse
stays within [0, I_m]). With lossy
spirals R_drain lies well below R_load, because L3 and Block 1 load the drain
in parallel with the path to the load node, so the tool iterates:

#. The drain current at the gate peak (bias plus drive amplitude) and the
   knee voltage is read at every locked corner, at the width itself, and the
   width is sized at the corner with the least current. The width is
   rounded up to 0.01 um per finger and read again until the least-current
   corner carries I_m.
#. The width is capped by the DC budget and by the least C_pad (below).
#. The network is sized with the spiral subcircuits for C_dev at that width,
   and R_drain is read at f0.
#. The passes repeat on the R_drain that was found, until the width stays on
   the same grid step and R_drain lies within 0.5 % of the load that the
   width was sized for. The tool fails after 8 passes.

Each ngspice run reads 64 widths of the finger grid side by side, one
instance per width behind its own 0 V probe from a common drain, so every
figure is still read at the width itself while the searches and the
candidates below share the runs. A test holds the batched reading equal to a
run of the one device.

The record keeps R_load at the load node (``r_load_ohm``), the drain load
that the width was sized for (``sized_for_ohm``) and the one that the sized
network shows (``drain_load_ohm``) apart by name, and names the sizing corner
with the current read at each corner (``device.capability_by_corner_a``).

Two bounds cap the width. The DC budget (710 uW) is held at the low-R corners
at -40 C with the drain supply 5 % high. There the knee is where the
device's output curve at the gate peak meets the peak current that a flat
top from that knee to the raised supply needs on R_drain, the drain draws the
class-F I_dc of that current (I_m/pi), and the bias network adds its budget
of 10 uW. The least C_pad is what must be left once C_dev, the spiral ends
and the wiring are taken out of C_ds: the 10 fF floor, and 10 % of the drain
node's wiring above it, so a back-annotation that grows the node finds room
before the width is capped. A pair whose worst-corner output estimate, less
the estimate's measured optimism (``output.optimism_db``, 1.7 dB), lies below
``output.floor_dbm`` (-12 dBm, the specification's output row) is refused
with that reason, so a width that a cap shrank never reaches the record. Where a bound binds, the width is
the largest on the grid that holds it. The drain swing then falls short of
the flat top, and the record states the bound (``device.cap``), the swing
reached at the sizing corner and the shortfall. The DC figure is an estimate
for the cap only. The ``tran`` bench will judge the DC power row.

The L-section
-------------

The low-pass L-section (shunt C at the load node, series L to the output)
takes the required load down to 50 ohm. The high-pass form (shunt L, series C)
is an option, ``--section highpass``. The series resistance of the section's
inductor, w0 L / Q, is part of the solution, so the load node sees a real
R_load and not the value that a lossless section would give. The section's
inductor, like every spiral of the network, carries the series resistance
that the spiral model gives its geometry at f0.

MIM corners and the 2f0 bound
-----------------------------

Every cap_cmim moves by 10 % together at the capacitor corners, while the
spirals, the wiring and the device do not. The tool moves C_pad, C1, C2, C3 and
the L-section capacitor to 0.9 and 1.1 times their values and reports the real
part and the phase of Z(f0) at each. C_pad is centred so that the two corners
sit at equal and opposite phases.

At the low corner Block 1 is no longer an exact short at 2f0, and Block 2 with
the L-section comes near a series resonance. The tool therefore requires the
2f0 impedance of the path through Block 2 and the L-section to the load to be
at least three times that of Block 1 at every MIM corner. A lower inductance
of the spirals moves the same path toward the same resonance, and the spiral
model's inductance is only held to 5 % of one measured inductor (see the
spiral page), so the bound also covers every spiral's inductance 5 % low and
5 % high: nine corners of C x 0.9, 1 and 1.1 against L x 0.95, 1 and 1.05.
At an L corner the series inductor of each spiral moves by its share
(the ladder keeps its values), and the record's ``mim_corners`` carry the
``inductance_scale`` of each entry. It checks every candidate pair with your
C2, and a pair under the bound loses, with the corner that set the least
ratio named in its reason. With C2 = 100 fF the bound refused every pair at
400 ohm and 500 ohm (least ratio 2.42 and 2.02 at C x 0.9 with every
spiral's L x 0.95) and left 3.10 at 300 ohm, yet the short ``tran`` at
tt_bcs_cold with every spiral's L 5 % low still gave -24.0 dBc of H2
(``make spread``; see the driver page). The default design therefore takes
C2 = 80 fF, where the least ratio runs from 6.84 at 100 ohm to 4.77 at 300 ohm
and 3.15 at 500 ohm (``gorharmonic size --estimate`` in ``make choose`` of
the change that brought the segment-sum inductance). When every
pair loses on the bound, the tool refuses to write a record and names the
largest C2 on a 1 fF grid below yours that would meet it. It walks down in 5 fF steps and refines
the last one, because with the spirals in the loop the ratio does not fall
steadily with C2. For example, with 0.45 V and 550 ohm or 600 ohm as the
only candidates (``tests/test_sizing.py::test_refusal_names_the_largest_c2``)::

   $ gorharmonic size --design narrow.toml --c2 160e-15
   gorharmonic size: refused: no R_load candidate keeps the 2f0 path at 3 times
   Block 1 over the MIM corners and every spiral's inductance 5 % low and high
   with C2 = 160.0 fF; the largest C2 that meets it is 146 fF

Here the least ratios, 2.36 at 550 ohm and 2.15 at 600 ohm, both fall at
C x 1.1 with every spiral's L x 1.05.

Choosing the drain supply and R_load
------------------------------------

The tool sizes every pair of the design's drain supplies and R_load values,
each as above, and chooses the pair with the greatest estimated output power
at the worst corner within the DC budget. A low R_load on a low supply can
beat a high R_load on a high one at the same DC power, because the network's
loss falls with its loaded Q.

The estimate needs no transient. At each high-R corner at 85 C the spirals
take that corner's sheet resistance and temperature and the MIMs its
capacitor corner, and the tool reads the real part of the drain's f0 load
R_drain and the share of the drain's f0 power that reaches 50 ohm. The knee
V_k is where the device's output curve at the gate peak, at that corner and
width, meets the current that a flat top from V_k to the supply needs on
R_drain. The drain's power is then

   P_drain = ((2/sqrt(3)) (V_DD_PA - V_k))^2 / (2 R_drain)

and the output is P_drain times the share. The score is the least output over
those corners. The DC power is the estimate that caps the width, at the low-R
corners at -40 C with the supplies 5 % high. Output powers within 0.01 dB tie,
and a tie goes to the lower DC power.

A pair loses, with the reason in the record, when no width holds the DC
budget, when no network is found (C_pad would be negative, or C_ds lies below
C_dev), when it misses the 2f0 bound, or when a row of its sized network
misses on the scikit-rf-equivalent model. Only the chosen pair is run through
the ngspice AC checks.

The estimate is optimistic. A review against the transient found it 0.9 dB
high at 140 ohm and 3.4 dB high at 500 ohm, with its DC power 10 % to 12 %
low, so it only prunes. The record marks the three leading pairs, and
``make choose`` judges each of them on its own layout and extraction.
Each pair is sized from a copy of the design file whose provisional choice
file names the pair, built by ``make extract`` into a folder of its own, and
its drive is closed on that extraction as ``make drive`` does (see the driver
page). The short ``tran`` bench then runs at the worst corners of the
binding rows, and the ``off`` bench at ff_bcs_hot with VDD 5 % low:

==============  ========  ===================================================
Corner          VDD (V)   Rows that bind there
==============  ========  ===================================================
ss_wcs_hot      1.2       output power, drain efficiency
tt_wcs_hot      1.2       output power, drain efficiency
ss_bcs_hot      1.2       drain efficiency, H2
tt_bcs_cold     1.2       H2
ff_bcs_cold     1.26      DC power, peak drain voltage
ff_wcs_cold     1.26      DC power, peak drain voltage
ff_bcs_hot      1.14      EN-low output and DC power (``off`` bench)
==============  ========  ===================================================

Every run is judged on every row that its bench prints. A pair stands when
it meets every binding row and both EN-low rows at every run, and among
those the pair with the greatest least margin wins. Each margin is counted in
units of the budget's headroom over the limit: 5 points of drain
efficiency, 3 dB of output power, 40 uW of DC power, 3 dB of H2, 0.07 V of
peak drain voltage, 3 dB of EN-low output and 0.5 uW of EN-low DC power. H3
has no budget and only gates. Margins within 0.001 count as equal, and the
lower supply, then the lower R_load, wins the tie. The limits come from the
locked limits file and ``signoff/classf_driver.toml``
(``gorharmonic.choice``). A pair whose EN-low output lies inside its 3 dB
budget is built again with the off-state clamp twice as wide (40 um in 16
fingers, which the core's layout holds by moving the ENB inverter left), and
its drive closed again, since the wider clamp loads the gate.

The chosen pair is then tried with each further L3 scale of the design file
(``[drain] l3_scales``), and a scale is kept where the least margin grows.
The scale multiplies L3 after C_pad is solved, so the drain's f0 resonance
moves toward the high-C corner, and the spiral is synthesised for the
scaled inductance. Last, the gate shunt is sized for the chosen width (see
the driver page), and the choice is judged again when the shunt moves. The
choice file ``designs/classf_driver.choice.toml`` holds the pair, the L3
scale, the shunt, the clamp, the closed EMF and least margin of the winner,
every trial with its worst figure of each row and the run it came from, the
candidate table of the estimate and the digests of the design and
back-annotation files. ``make choose`` then runs ``benches/fault_margins.py``,
which builds the faults caught on the ``net`` rows in patched copies of the
tree and adds each catch's margin at tt to the choice file.

``gorharmonic size --design designs/classf_driver.toml`` sizes the chosen
pair alone, with its L3 scale, shunt and clamp, and refuses to run when a
digest no longer matches. ``--estimate`` leaves the choice file aside and
ranks every pair again, and ``--supply`` or ``--r-load`` always win over the
choice. ``make choose`` runs outside CI.
While the pairs are compared, the width search reads
only the corner that was weakest at the design's start width (ss_wcs_cold).
The chosen pair is then sized again with every corner read at every width it
tries, and C_dev is read at every corner with its Im(Y22) check, so the record
holds no figure of the shortcut. A test shows the shortcut's blind spot, a
corner that turns weaker at a wider width.

The default design's 42 pairs take 78.5 s end to end with ``--jobs 1``
(1.87 s a pair, against a goal of 2 s) and 70.6 s with ``--jobs 4``, the
median of two runs each of ``benchmarks/sizing_candidates.py --jobs 1 4
--runs 2`` (``make bench`` runs three) on an 8-core machine, with at most
104 MiB resident, in the change that brought the segment-sum inductance
(68.4 s and 1.63 s a pair before it, on the current sheet alone). The network
solves run in Python, one pair after another, and more jobs share only the
ngspice runs, so four jobs save little.

The segment sums cost most of the difference. Each synthesis places every
(turns, width) geometry on the current-sheet expression by bisection on d,
which is cheap, and then moves only the four leading ones by Q onto the
segment-sum inductance, by secant steps on d to 0.1 % of the target, with
the sums cached per snapped geometry. Putting the sums inside the bisection
instead made one pair take 159 s. A test holds the refined choice against a
brute-force synthesis on the segment sums over a reduced grid.

``gorharmonic size`` prints the candidate table after the acceptance rows,
and the chosen pair with the reason it won last. ``--supply`` and ``--r-load``
make the value given the only candidate. It is never replaced, and a value
that fails a bound is refused with the reason, as with ``--r-load 100``,
where the 2f0 short of the sized network reaches 0.057 R_load.

Running the tool
----------------

Run ``gorharmonic size`` from the repository root. Without ``--design`` it
sizes the embedded 2.44 GHz driver, which is the same design as
``designs/classf_driver.toml``.

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - ``--design FILE``
     - design file in the form of ``designs/classf_driver.toml``
   * - ``--f0``, ``--c2``, ``--c-ds``, ``--section``
     - values that replace the design's
   * - ``--supply``, ``--r-load``
     - drain supply and R_load, each then the only candidate
   * - ``--estimate``
     - rank every pair by the estimate, leaving the choice file aside
   * - ``--corners FILE``
     - limits file whose corners C_dev is read at (the locked limits)
   * - ``--out FILE``
     - sizing record (``build/sizing/classf_driver.json``)
   * - ``--runs DIR``
     - folder of the ngspice runs (``runs`` beside the record)
   * - ``--jobs N``
     - ngspice runs at once, one thread each, capped at the usable cores and at
       the 13 corners with a notice

The record is written to a staged file beside ``--out`` and renamed into
place only after every row has passed. ``--out`` must not be a folder, the
design file or the limits file, and an existing file at ``--out`` is replaced
only when it is a record of the tool (its ``about`` line). Any other file is
left as it is and the command stops with status 2 before it sizes anything.
When the sizing fails after its inputs were read, an earlier record of the
tool's own is removed, so no later stage reads a stale one.

Both ``gorharmonic size`` and ``gorharmonic theory`` end with one of these
exit statuses:

.. list-table::
   :header-rows: 1

   * - Status
     - Meaning
   * - 0
     - success, the record is written (size) or the acceptance passed (theory)
   * - 1
     - an acceptance row or a sized-network row missed, or the 2f0 bound
       refused the design
   * - 2
     - bad input or an environment problem: a value out of range, an
       unreadable, unwritable or garbled file, a missing tool (ngspice) or a
       kit that is not under PDK_ROOT
   * - 3
     - an unexpected failure in the tool, printed with its traceback

Values outside these ranges are refused with the range, so that a unit slip
(``--f0 2.44``, ``--c2 100``) fails by name. The MIM and device ranges are
those of the kit's own cap_cmim and sg13_lv_nmos PCells.

.. list-table::
   :header-rows: 1

   * - Input
     - Range
   * - ``f0``
     - 300 MHz to 6 GHz (the ISM bands from 433 MHz to 5.8 GHz)
   * - ``c2``, ``drain.c_ds``
     - 1 fF to 8 pF (one cap_cmim)
   * - every R_load candidate
     - 10 ohm to 2 kohm (an L-section to 50 ohm with a loaded Q of at most 6.2)
   * - every drain supply candidate
     - 0.2 V to 5 V, and then at most the kit's 1.5 V drain rating
   * - ``device.length``
     - 0.13 um to 10 um
   * - ``device.fingers``
     - 1 to 100

The design file
---------------

.. list-table::
   :header-rows: 1

   * - Key
     - Default
     - Meaning
   * - ``f0``, ``c2``
     - 2.44 GHz, 80 fF
     - fundamental and tank capacitor (100 fF until the 2f0 bound covered
       the spirals' inductance spread)
   * - ``section``
     - lowpass
     - L-section form
   * - ``drain.supply_candidates``
     - 0.35 V to 0.60 V in 0.05 V steps
     - VDD_PA values tried
   * - ``drain.r_load_candidates``
     - 100, 150, 200, 250, 300, 400 and 500 ohm
     - R_load values at the load node tried with each supply
   * - ``drain.knee``
     - 0.15 V
     - knee voltage of the flat top that the width is sized for
   * - ``drain.c_ds``
     - 340 fF
     - total capacitance at the current-generator plane
   * - ``drain.centre``
     - true
     - centre L3 between the MIM corners
   * - ``drain.l3_scales``
     - 1.0, 0.95
     - L3 scales that ``make choose`` tries on the chosen pair, the first
       taken without a choice file (0.8 to 1.2)
   * - ``device.length``, ``device.fingers``
     - 0.13 um, 20
     - main device
   * - ``device.gate_bias``, ``device.gate_amplitude``
     - 0.45 V, 0.4 V
     - class-B bias and drive at the gate
   * - ``device.start_width``
     - 40 um
     - width at which the first current reading is taken
   * - ``spirals.q_target``
     - 15
     - Q at f0 that each spiral is held against
   * - ``spirals.largest_outer``
     - 300 um
     - outer diameter of each spiral at most
   * - ``spirals.resonance_margin``
     - 1.2
     - self-resonance at least this times 3f0, refused below 1
   * - ``budget.dc_power``, ``budget.bias_power``, ``budget.supply_rise``
     - 710 uW, 10 uW, 5 %
     - DC budget that caps the width, the bias network's share and the
       supply rise it is held at
   * - ``budget.c_pad``
     - 10 fF
     - least C_pad that caps the width
   * - ``wiring.drain`` and the other nodes
     - 40 fF, 0
     - wiring estimate at each node, where no back-annotation lies beside
       the design file
   * - ``output.floor_dbm``, ``output.optimism_db``
     - -12 dBm, 1.7 dB
     - least worst-corner output estimate once its measured optimism is off

Wiring
------

Every wiring value that the sizing uses comes from
``designs/classf_driver.wiring.toml`` when that file lies beside the design
file, and from the design file's ``[wiring]`` estimate otherwise, with a
printed notice. ``make backannotate`` writes the file from the last
``make extract`` (``python -m gorharmonic.backannotate``), and it is
committed. Its first line names its generator.

==============  ==============================================================
Value           Source
==============  ==============================================================
ground.drain,   the extracted capacitance to VSS of the node's wiring (the
block1, tank,   driver's top wiring and, at the drain, the core's), plus each
load, output    spiral end on the node: the spiral cell's extracted
                capacitance to its shield less the model's end capacitance
ground.gate     the core's extracted gate wiring; the sizing's AC run of the
                gate network, which sets the source EMF, holds it at the gate
coupling.       the extracted capacitance between drain and block1 (across L1
drain_block1,   in the network), drain and tank (the overlap slot, across L2
drain_tank,     and C2), tank and load (part of C3) and load and output (across
tank_load,      a low-pass LM)
load_output
spirals.L1_L2,  k of every pair of spirals from the segment sums over the
L1_L3, L1_LM,   drawn layout, against the two series inductors (each
L2_L3, L2_LM,   ``lind`` less its ladder), current from LA to LB in each
L3_LM
==============  ==============================================================

The sizing names the file it used, and the record keeps its path and digest
(``wiring``) and the values (``nodes_f``); the choice file keeps the digest
too, so a changed back-annotation makes ``make choose`` run again. A garbled
file, an unknown node or spiral pair, a missing pair, a negative or
non-finite capacitance and a k that is not finite or not under 1 in size stop
the sizing with exit 2. The couplings become K elements between the coils'
series inductors in the sizing's network, whose nodal solve stamps the
coupled inductors together as the inverse of their inductance matrix. L1,
L2 and LM and the L-section are made block by block without them, and the
whole-network solves of L3 (the 3f0 open) and C_pad (the f0 resonance) take
them in, so the drain's terminations hold with the couplings in place. The
AC check of the sized network then holds ngspice, with the spiral
subcircuits and K lines between their series inductors, to the network's own
nodal solve, because scikit-rf's circuit has no coupled inductors; the
record prints the terminations with the couplings taken out beside it. ``make choose`` judges each pair on its own extraction,
and sizes the gate shunt on the schematic with the back-annotated capacitance
added to a copy of the netlist (``gorharmonic.backannotate.annotated``). The
loop of sizing, layout, extraction and back-annotation runs outside
CI until no value moves by more than 10 % (0.1 fF where both are smaller),
and ``tests/test_backannotate.py`` fails when the committed file and the
last extraction differ by more than that.

Before the back-annotation, the drain estimate was the extracted core's drain
wiring plus 20 fF of routing in the driver. The core's share, about 21 fF,
came from the plan's feasibility run on the signed-off core, whose drain port
held 165 fF at tt with C_pad at 120 fF and C_dev at 24 fF.

The default design
------------------

The default design tries six drain supplies and seven R_load values. The
tables below come from ``make sizing``, which runs ``gorharmonic size --design
designs/classf_driver.toml --jobs 2`` and prints them into
``build/sizing/size.txt``, on the tree of the commit that added the choice of
the pair, before the choice file existed. ``gorharmonic size --design
designs/classf_driver.toml --estimate`` prints them today. Since then ``make
choose`` has picked 0.50 V with 300 ohm on the transient, which ``make
sizing`` now sizes (see the driver's page), and the spiral model and C2
have changed (the current sheet and 100 fF then, the segment sums and 80 fF
now), so today's printout differs: every 100 ohm pair loses on the 2f0 short
(0.057 R_load), every 500 ohm pair on the sized network's 3f0 open
(1.94 R_load), and 0.40 V with 150 ohm (-7.32 dBm), 0.50 V with 300 ohm
(-7.35 dBm) and 0.45 V with 250 ohm (-7.65 dBm) lead (``make choose`` of the
change that brought the segment sums). The candidate table of that first
run, in the tool's own printout, was:

.. code-block:: text

   Candidates (estimate at the high-R hot corners, DC power at the low-R cold corners with the supplies raised)
     VDD_PA R_load       W cap         C_pad   2f0    DC  output corner      rank  lost
       0.35    100   65.80 DC budget   12.47  8.71   710       - -              -  sized-network row: sized: |Z(2f0)| / R_load is 0.0534
       0.35    150   57.00 none        20.95  7.77   536   -8.32 ss_wcs_hot     9  
       0.35    200   46.00 none        29.17  7.13   420   -9.82 ss_wcs_hot    17  
       0.35    250   39.20 none        34.22  6.56   350  -11.00 ss_wcs_hot    24  
       0.35    300   34.40 none        37.64  5.91   303  -12.08 ss_wcs_hot    31  
       0.35    400   28.40 none        42.02  4.71   245  -13.93 ss_wcs_hot    35  
       0.35    500   24.80 none        44.54  3.72   210  -15.30 ss_wcs_hot    36  
       0.40    100   45.40 DC budget   25.23  8.71   710       - -              -  sized-network row: sized: |Z(2f0)| / R_load is 0.0534
       0.40    150   61.80 DC budget   18.36  7.77   709   -7.02 ss_wcs_hot     1* 
       0.40    200   55.60 none        23.61  7.13   577   -7.90 ss_wcs_hot     6  
       0.40    250   47.20 none        29.58  6.56   480   -9.08 ss_wcs_hot    13  
       0.40    300   41.60 none        33.46  5.91   416  -10.11 ss_wcs_hot    19  
       0.40    400   34.40 none        38.54  4.71   335  -11.91 ss_wcs_hot    29  
       0.40    500   29.80 none        41.64  3.72   286  -13.31 ss_wcs_hot    34  
       0.45    100   36.80 DC budget   30.66  8.71   709       - -              -  sized-network row: sized: |Z(2f0)| / R_load is 0.0534
       0.45    150   41.40 DC budget   30.97  7.77   708   -9.32 ss_wcs_hot    14  
       0.45    200   53.40 DC budget   25.24  7.13   710   -7.43 ss_wcs_hot     3* 
       0.45    250   55.20 none        25.04  6.56   630   -7.48 ss_wcs_hot     4  
       0.45    300   48.60 none        29.49  5.91   544   -8.50 ss_wcs_hot    10  
       0.45    400   40.00 none        35.36  4.71   437  -10.30 ss_wcs_hot    21  
       0.45    500   34.80 none        38.80  3.72   373  -11.65 ss_wcs_hot    27  
       0.50    100   31.60 DC budget   33.96  8.71   707       - -              -  sized-network row: sized: |Z(2f0)| / R_load is 0.0534
       0.50    150   33.60 DC budget   35.85  7.77   708  -10.82 ss_wcs_hot    23  
       0.50    200   37.00 DC budget   35.31  7.13   708   -9.74 ss_wcs_hot    16  
       0.50    250   44.20 DC budget   31.90  6.56   709   -8.31 ss_wcs_hot     8  
       0.50    300   55.40 none        25.70  5.91   689   -7.14 ss_wcs_hot     2* 
       0.50    400   45.60 none        32.24  4.71   553   -8.92 ss_wcs_hot    11  
       0.50    500   39.80 none        36.01  3.72   471  -10.23 ss_wcs_hot    20  
       0.55    100   28.00 DC budget   36.26  8.71   708       - -              -  sized-network row: sized: |Z(2f0)| / R_load is 0.0534
       0.55    150   29.00 DC budget   38.75  7.77   706  -11.95 ss_wcs_hot    30  
       0.55    200   30.60 DC budget   39.30  7.13   709  -11.15 ss_wcs_hot    25  
       0.55    250   32.80 DC budget   38.88  6.56   708  -10.40 ss_wcs_hot    22  
       0.55    300   36.80 DC budget   37.00  5.91   709   -9.49 ss_wcs_hot    15  
       0.55    400   51.20 none        29.19  4.71   682   -7.70 ss_wcs_hot     5  
       0.55    500   44.40 none        33.52  3.72   580   -9.04 ss_wcs_hot    12  
       0.60    100   25.20 DC budget   38.05  8.71   707       - -              -  sized-network row: sized: |Z(2f0)| / R_load is 0.0534
       0.60    150   25.80 DC budget   40.78  7.77   705  -12.86 ss_wcs_hot    33  
       0.60    200   26.60 DC budget   41.80  7.13   705  -12.24 ss_wcs_hot    32  
       0.60    250   27.80 DC budget   41.98  6.56   709  -11.67 ss_wcs_hot    28  
       0.60    300   29.20 DC budget   41.65  5.91   708  -11.24 ss_wcs_hot    26  
       0.60    400   34.80 DC budget   39.07  4.71   709  -10.03 ss_wcs_hot    18  
       0.60    500   49.20 none        30.95  3.72   701   -7.95 ss_wcs_hot     7  
     V, ohm, um, fF, uW, dBm; * marks the leading pairs that the tran bench rescores

   Chosen: VDD_PA = 0.4 V, R_load = 150 ohm, estimated -7.02 dBm at ss_wcs_hot within 709 uW, because its worst-corner output is 0.12 dB above the next, 0.5 V, 300 ohm

Every 100 ohm pair loses on the 2f0 short, which reaches 0.053 R_load there
through the series resistance of Block 1. The leading three are 0.40 V with
150 ohm (-7.02 dBm), 0.50 V with 300 ohm (-7.14 dBm) and 0.45 V with 200 ohm
(-7.43 dBm). The plan's first pairs, 0.40 V to 0.45 V with 150 ohm to 200 ohm,
are among the candidates, and two of them lead. 0.50 V with 300 ohm leads
on an estimate whose optimism the review found to grow with R_load, from
0.9 dB at 140 ohm to 3.4 dB at 500 ohm, which the ``tran`` rescore will judge.
The chosen pair's estimate at ss_wcs_hot takes a drain load of 126.9 ohm, a
knee of 0.164 V, 291.5 uW from the drain and a share of 68.1 % to the output.
The third feasibility run of the plan measured -7.74 dBm at ss_bcs_hot in the
transient for 0.40 V, 150 ohm and 62.0 um, 0.7 dB under this estimate.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - VDD_PA, R_load at the load node
     - 0.40 V, 150 ohm
   * - drain load sized for, found by the spiral subcircuits
     - 134.28 ohm, 134.29 ohm at 0.60 deg (3 passes)
   * - W, L, fingers
     - 61.80 um, 0.13 um, 20
   * - sizing corner, current there
     - ss_wcs_cold, 3.787 mA at 0.85 V and 0.15 V
   * - I_m needed for the flat top on 134 ohm
     - 4.299 mA
   * - width cap
     - DC budget, 61.80 um of the 69.00 um that the flat top needs
   * - DC estimate at tt_bcs_cold, ff_bcs_cold and ff_wcs_cold
     - 645 uW, 709 uW, 709 uW
   * - drain swing at the sizing corner
     - 0.254 V of the 0.289 V flat top, 11.9 % short
   * - C_dev at tt (Im(Y22)/omega), over the corners
     - 37.85 fF (37.98 fF), 37.85 fF to 38.02 fF
   * - C_ds in the equations, as built
     - 300 fF, 262.96 fF
   * - C_spiral, C_wire, C_pad
     - 166.74 fF, 40 fF, 18.36 fF
   * - L1, C1
     - 3.782 nH, 208.93 fF
   * - L2, C2, C3
     - 4.286 nH, 100 fF, 716.91 fF
   * - L3
     - 6.768 nH
   * - LM, CL
     - 5.219 nH, 424.18 fF
   * - Z(f0), Z(2f0), Z(3f0) with the spiral subcircuits
     - 134.3 ohm at 0.60 deg, 5.36 ohm, 993 ohm at 13.41 deg
   * - theory drain efficiency at that magnitude of Z(3f0), with the knee
     - 56.3 %
   * - f0 power reaching the 50 ohm output at tt, at ss_wcs_hot
     - 78.4 %, 68.1 %
   * - Re Z(f0) and phase at C x 0.9 and 1.1
     - 127.9 ohm at 6.77 deg, 134.4 ohm at -6.77 deg
   * - least 2f0 path ratio (at C x 0.9)
     - 7.77

.. list-table::
   :header-rows: 1

   * - Spiral
     - w, s, d (um), turns
     - Outer (um)
     - L (nH)
     - R at DC, f0, 2f0, 3f0 (ohm)
     - End, across (fF)
     - Q at f0
     - Self-resonance (GHz)
   * - L1
     - 13.5, 2.1, 201.35, 3
     - 290.8
     - 3.782
     - 2.33, 3.33, 4.91, 6.17
     - 61.6, 14.2
     - 16.26
     - 9.51
   * - L2
     - 11.5, 2.1, 220.41, 3
     - 297.9
     - 4.286
     - 2.82, 4.04, 5.99, 7.53
     - 55.3, 10.3
     - 15.18
     - 9.62
   * - L3
     - 7.5, 2.1, 197.22, 4
     - 269.9
     - 6.768
     - 5.08, 7.32, 10.88, 13.68
     - 43.3, 6.6
     - 13.04
     - 8.79
   * - LM
     - 10.0, 2.1, 161.23, 4
     - 253.9
     - 5.219
     - 3.51, 5.02, 7.43, 9.33
     - 51.3, 11.7
     - 14.70
     - 8.89

The Q column is at typical sheet resistance and 27 C. L3 stays 2.0 short of
the target of 15 and LM 0.3 short, and a spiral given the whole 0.5 mm2 block
gains nothing for them, because the wider traces that lower the loss raise the
capacitance to the shield, and the self-resonance must stay above 8.8 GHz.
The spirals together take 0.311 mm2 of outer squares. The first sizing
(0.6 V and 500 ohm, with the one-face skin expression that the model used
before, ``make sizing`` on commit 422352e) read Q of 11.8 to 6.1 and a drain
load of 326 ohm.

The width is capped by the DC estimate, so the drain reaches 88 % of its
flat-top swing at ss_wcs_cold. At ss_wcs_hot, where TopMetal2 is 14.5 mohm/sq
and 85 C, the drain sees 126.9 ohm and 68.1 % of the f0 power reaches the
output.

The core follows the record. ``make`` writes the record first, then the
``classf_core`` netlist with the record's main device (61.8 um, 20 fingers),
its replica of one finger (3.09 um) and C_pad (18.36 fF, drawn as a 3.445 um
square of 18.35 fF), then its layout, where C_pad sits centred under the
drain tab. The core's bias current is set by its feed resistor and not by the
width, so the bias power stays at 7.1 uW at tt (``make op``).

Acceptance
----------

Every sizing run checks both forms on ideal elements, with R_load at the load
node, in ngspice, and computes the same impedances with scikit-rf. It checks
the re-solve with the spirals' capacitances at every node against the ideal
form, without spiral loss. It then runs the sized network in ngspice with
every spiral as an instance of the spiral subcircuit, compares it with the
Python model of the same network in scikit-rf, and holds it to the sized
network's rows at the typical capacitor corner. A missed row stops the
record. The same figures are printed at both MIM corners but are not rows
there, because every cap_cmim moves by 10 % together and detunes the network
by more than the rows allow on process spread alone.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Default design
   * - ``|Z(2f0)|`` / R_load, both forms
     - below 0.01
     - 8.2e-14, 5.6e-14
   * - ``|Z(3f0)|`` / R_load, both forms
     - above 100
     - 2.4e12, 1.7e12
   * - ``|Z(f0) - R_load|`` / R_load, both forms
     - below 0.01
     - 1.0e-12, 5.5e-13
   * - phase of Z(f0), both forms
     - under 1 degree
     - 8.9e-12, 1.3e-11 degrees
   * - scikit-rf against ngspice, both forms
     - 0.1 %
     - 2.8e-11, 2.8e-11
   * - re-solve with the spirals' capacitance, lossless, against the ideal
       drain-fed form
     - 1 %
     - 3.5e-13
   * - Python model against the spiral subcircuits in ngspice, sized network
     - 0.1 %
     - 3.6e-12
   * - Re Z(f0) of the sized network against the drain load sized for
     - within 5 %
     - 4.4e-12
   * - phase of Z(f0), sized network
     - within 10 degrees
     - 0.55 degrees
   * - ``|Z(2f0)|`` / R_load, sized network
     - below 0.05
     - 0.027
   * - ``|Z(3f0)|`` / R_load, sized network
     - at least 2
     - 5.03
   * - phase of Z(3f0), sized network
     - within 30 degrees
     - 9.61 degrees

The two computations are compared at each harmonic, relative to the larger of
the two impedances and R_load. Where both are nearer an open, their
admittances are compared with 1/R_load as the floor, so an exact short or open
compares too.

At 0.6 V and 550 ohm, the design of the first sizing, the sized network shows
the magnitude of Z(3f0), 1018 ohm, 1.85 R_load, so the row stops the record there
(``gorharmonic size`` with ``drain.supply = 0.6``, ``drain.r_load = 550``
and the candidates 450 ohm to 650 ohm, on the tree of this guide). The 3f0
open is set by C_ds and the spirals' loss at 3f0, and it hardly moves with
R_load. At 5.8 GHz (``--f0 5.8e9``) it is 375 ohm, which holds the row only
from R_load = 150 ohm (``tests/test_sizing.py::test_spirals_take_f0_at_another_band``).

What the sizing does not do yet
-------------------------------

The plan places the drain resonance toward the high-C corner (L3 x 0.95
gained 3.2 points of drain efficiency in a feasibility run), which is not
tried yet. C_wire from a back-annotation file waits for the driver's
extraction. The estimate misses the transient at both ends of the candidate
list (see the driver's page). Each stands in ``signoff/pending`` under
``gorharmonic:size:high_c_resonance``, ``gorharmonic:size:c_wire`` and
``gorharmonic:size:estimate_first`` and ``_last``.
