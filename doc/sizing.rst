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
the drain wiring. C_pad is a cap_cmim that is solved last.
The tool fails when C_pad would be negative, and names the capacitances that
used up C_ds. The design gives the C_ds of the closed form. Once the spirals'
own capacitance is in, L3 and C_pad are solved for the f0 resonance and the
3f0 open, so the C_ds that is built differs from it, and the record keeps
both (``c_ds_f`` and ``c_ds_built_f``). The ``drain`` and ``net`` benches read C_dev of their own corner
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
``cdd``, ``cjd`` and ``cgdol``. A second run reads Im(Y22)/omega at f0 at the
same bias, and the two must agree within 5 %. C_dev is read at every corner of
the locked limits, in parallel runs of one thread each.

The width comes from a DC sweep of the gate voltage with the drain at the knee
voltage, at the corner named by ``sizing_corner``. The class-F point of the
theory layer gives the peak drain current that swings the drain from the knee
to the flat top,

   I_m = 2 (2/sqrt(3)) (V_DD_PA - V_k) / R_load

and the tool scales the swept width so that the device carries I_m at the gate
peak (bias plus drive amplitude), rounded up to 0.01 um per finger.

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
at least three times that of Block 1 at every MIM corner. It checks every
R_load candidate of the design with your C2, takes the design's R_load when it
meets the bound and the nearest candidate that does otherwise, and refuses to
write a record when none does. The refusal names the largest C2 on a 1 fF grid
below yours that would meet the bound. It walks down in 5 fF steps and refines
the last one, because with the spirals in the loop the ratio does not fall
steadily with C2. For example, with 550 ohm and 600 ohm as the only
candidates::

   $ gorharmonic size --design narrow.toml --c2 150e-15
   gorharmonic size: refused: no R_load candidate keeps the 2f0 path at 3 times
   Block 1 over the MIM corners with C2 = 150.0 fF; the largest C2 that meets
   it is 148 fF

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
   * - ``--f0``, ``--c2``, ``--c-ds``, ``--r-load``, ``--section``
     - values that replace the design's
   * - ``--corners FILE``
     - limits file whose corners C_dev is read at (the locked limits)
   * - ``--out FILE``
     - sizing record (``build/sizing/classf_driver.json``)
   * - ``--runs DIR``
     - folder of the ngspice runs (``runs`` beside the record)
   * - ``--jobs N``
     - ngspice runs at once, one thread each

The exit status is 0 when the record is written, 1 when the acceptance fails
or the bound refuses the design, and 2 on bad input, a missing tool or a kit
that is not under PDK_ROOT. A refusal or a failure removes any earlier record,
so no later stage reads a stale one.

The design file
---------------

.. list-table::
   :header-rows: 1

   * - Key
     - Default
     - Meaning
   * - ``f0``, ``c2``
     - 2.44 GHz, 100 fF
     - fundamental and tank capacitor
   * - ``section``
     - lowpass
     - L-section form
   * - ``drain.supply``, ``drain.knee``
     - 0.6 V, 0.15 V
     - VDD_PA and the knee voltage
   * - ``drain.c_ds``
     - 300 fF
     - total capacitance at the current-generator plane
   * - ``drain.r_load``, ``drain.r_load_candidates``
     - 550 ohm, 450 to 650 ohm
     - fundamental load and the loads tried against the 2f0 bound
   * - ``drain.centre``
     - true
     - centre L3 between the MIM corners
   * - ``device.length``, ``device.fingers``
     - 0.13 um, 20
     - main device
   * - ``device.gate_bias``, ``device.gate_amplitude``
     - 0.45 V, 0.4 V
     - class-B bias and drive at the gate
   * - ``device.swept_width``, ``device.sizing_corner``
     - 40 um, ss_wcs_hot
     - width of the DC sweep and its corner
   * - ``spirals.q_target``
     - 15
     - Q at f0 that each spiral is held against
   * - ``spirals.largest_outer``
     - 300 um
     - outer diameter of each spiral at most
   * - ``spirals.resonance_margin``
     - 1.2
     - self-resonance at least this times 3f0
   * - ``wiring.drain`` and the other nodes
     - 40 fF, 0
     - wiring estimate at each node

The drain wiring estimate is the extracted core's drain wiring plus 20 fF of
routing in the driver. The core's share, about 21 fF, comes from the plan's
feasibility run on the signed-off core, whose drain port held 165 fF at tt with
C_pad at 120 fF and C_dev at 24 fF.

The default design
------------------

The tables below come from ``make sizing``, which runs ``gorharmonic size
--design designs/classf_driver.toml``, on the tree of the commit that added
the spiral model to the sizing.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - R_load (550 ohm misses the 2f0 bound, so the nearest candidate)
     - 500 ohm
   * - W, L, fingers
     - 33.40 um, 0.13 um, 20
   * - I_m needed, carried at 0.85 V and 0.15 V (ss_wcs_hot)
     - 2.078 mA, 2.080 mA
   * - C_dev at tt (Im(Y22)/omega), over the corners
     - 19.83 fF (19.90 fF), 19.80 fF to 19.93 fF
   * - C_ds in the equations, as built
     - 300 fF, 256.08 fF
   * - C_spiral, C_wire, C_pad
     - 163.76 fF, 40 fF, 32.49 fF
   * - L1, C1
     - 3.782 nH, 205.49 fF
   * - L2, C2, C3
     - 4.286 nH, 100 fF, 746.15 fF
   * - L3
     - 6.923 nH
   * - LM, CL
     - 12.879 nH, 208.75 fF
   * - Z(f0), Z(2f0), Z(3f0) with the spiral subcircuits
     - 325.8 ohm at 0.27 deg, 4.88 ohm, 1453 ohm at 3.67 deg
   * - f0 power reaching the 50 ohm output
     - 40.0 %
   * - Re Z(f0) and phase at C x 0.9 and 1.1
     - 295.9 ohm at 16.7 deg, 298.4 ohm at -16.7 deg
   * - least 2f0 path ratio (at C x 0.9)
     - 3.27

.. list-table::
   :header-rows: 1

   * - Spiral
     - w, s, d (um), turns
     - Outer (um)
     - L (nH)
     - R (ohm)
     - End, across (fF)
     - Q at f0
     - Self-resonance (GHz)
     - Best Q in 707 um
   * - L1
     - 13.5, 2.1, 201.35, 3
     - 290.8
     - 3.782
     - 4.565
     - 61.6, 14.2
     - 11.84
     - 9.40
     - 12.10
   * - L2
     - 11.5, 2.1, 220.41, 3
     - 297.9
     - 4.286
     - 5.545
     - 55.3, 10.3
     - 11.06
     - 9.49
     - 11.64
   * - L3
     - 7.0, 2.1, 138.07, 5
     - 224.9
     - 6.923
     - 10.620
     - 39.3, 7.6
     - 9.22
     - 8.83
     - 9.22
   * - LM
     - 3.0, 2.1, 101.72, 8
     - 179.3
     - 12.879
     - 29.883
     - 20.8, 2.5
     - 6.13
     - 9.18
     - 6.13

No spiral reaches the Q of 15 that the plan aims for. The record states the
shortfall of each (3.2, 3.9, 5.8 and 8.9). The last column shows that area is
not what holds them back. Even a spiral given the whole 0.5 mm2 block gains
at most 0.6 in Q, because the wider traces that lower the loss raise the
capacitance to the shield, and the self-resonance must stay above 8.8 GHz.
The spirals together take 0.256 mm2.

Only 40 % of the f0 power at the drain reaches the 50 ohm output. LM, at a
Q of 6.1 against the section's loaded Q of 3, takes most of the loss, and L3
at a Q of 9.2 loads the drain. With the spiral model in the loop the 2f0 bound
is met only narrowly at C2 = 100 fF: the least ratio is 3.92 at 450 ohm, 3.27
at 500 ohm and under 3 from 550 ohm up. At C2 = 75 fF the same candidates
give 5.0 to 8.5. The width, 33.4 um, differs from the 40 um of the core that
is built today, because the core's generator does not read the record yet.

Acceptance
----------

Every sizing run checks both forms on ideal elements, with R_load at the load
node, in ngspice, and computes the same impedances with scikit-rf. It checks
the re-solve with the spirals' capacitances at every node against the ideal
form, without spiral loss. It then runs the sized network in ngspice with
every spiral as an instance of the spiral subcircuit, compares it with the
Python model of the same network in scikit-rf, and holds it to the project's
termination rows at the typical corner.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Default design
   * - ``|Z(2f0)|`` / R_load, both forms
     - below 0.01
     - 3.3e-14, 2.2e-14
   * - ``|Z(3f0)|`` / R_load, both forms
     - above 100
     - 9.5e11, 6.8e11
   * - ``|Z(f0) - R_load|`` / R_load, both forms
     - below 0.01
     - 2.4e-12, 1.9e-12
   * - phase of Z(f0), both forms
     - under 1 degree
     - 7.0e-12, 3.3e-11 degrees
   * - scikit-rf against ngspice, both forms
     - 0.1 %
     - 7.0e-11, 7.0e-11
   * - re-solve with the spirals' capacitance, lossless, against the ideal
       drain-fed form
     - 1 %
     - 1.5e-12
   * - Python model against the spiral subcircuits in ngspice, sized network
     - 0.1 %
     - 1.5e-12
   * - phase of Z(f0), sized network
     - within 10 degrees
     - 0.27 degrees
   * - ``|Z(2f0)|`` / R_load, sized network
     - below 0.05
     - 0.0098
   * - phase of Z(3f0), sized network
     - within 30 degrees
     - 3.67 degrees

The two computations are compared at each harmonic, relative to the larger of
the two impedances and R_load. Where both are nearer an open, their
admittances are compared with 1/R_load as the floor, so an exact short or open
compares too.

What the sizing does not do yet
-------------------------------

The plan has the tool choose R_load, the width and C_pad for the most output
power per DC power, scored at both MIM corners with the ``tran`` bench. That
bench is not built, so the tool keeps the design's R_load while it meets the
2f0 bound. The plan also places the drain resonance toward the high-C corner
(L3 x 0.95 gained 3.2 points of drain efficiency in a feasibility run), which
waits for the same bench. C_wire from a back-annotation file and the core's
values from the record are not built either. Each stands in
``signoff/pending`` under ``gorharmonic:size``.
