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
L3), and C_wire is the drain wiring. C_pad is a cap_cmim that is solved last.
The tool fails when C_pad would be negative, and names the capacitances that
used up C_ds. The ``drain`` and ``net`` benches read C_dev of their own corner
from the record, because the probe at the finger terminals carries only the
device.

The same bookkeeping holds at every other node. The capacitance at the L1-C1
node is taken out of C1, and the overlap of L2's underpass is added to the
tank's C2, so L2 and C3 are re-solved for C2 plus the overlap. The capacitance
at the node between the tank and C3 cannot be absorbed by one element, so the
tool works out the impedance that the load node must show for the drain to see
exactly R_load, and solves the L-section for it. The load-node capacitance is
then taken out of the L-section's shunt C, and the capacitance at the output
end of its inductor is part of the output it transforms. Finally, L3 is solved
to cancel the susceptance left at the drain at f0.

Until the spiral model exists, the spiral ends and the spiral Q are budgets in
the design file, and C_wire is an estimate there too.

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
R_load and not the value that a lossless section would give. Every spiral of
the network carries the same series resistance at f0.

MIM corners and the 2f0 bound
-----------------------------

Every cap_cmim moves by 10 % together at the capacitor corners, while the
spirals, the wiring and the device do not. The tool moves C_pad, C1, C2, C3 and
the L-section capacitor to 0.9 and 1.1 times their values and reports the real
part and the phase of Z(f0) at each. It then sets L3 so that the two corners
sit at equal and opposite phases.

At the low corner Block 1 is no longer an exact short at 2f0, and Block 2 with
the L-section comes near a series resonance. The tool therefore requires the
2f0 impedance of the path through Block 2 and the L-section to the load to be
at least three times that of Block 1 at every MIM corner. It checks every
R_load candidate of the design with your C2, takes the design's R_load when it
meets the bound and the nearest candidate that does otherwise, and refuses to
write a record when none does. The refusal names the largest C2 on a 1 fF grid
that would meet the bound, for example::

   $ gorharmonic size --c2 150e-15
   gorharmonic size: refused: no R_load candidate keeps the 2f0 path at 3 times
   Block 1 over the MIM corners with C2 = 150.0 fF; the largest C2 that meets
   it is 127 fF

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
   * - ``spirals.q``, ``spirals.ends``, ``spirals.overlap``
     - 15, 50 fF, 3 fF
     - spiral budget per end, until the spiral model exists
   * - ``wiring.drain`` and the other nodes
     - 40 fF, 0
     - wiring estimate at each node

The drain wiring estimate is the extracted core's drain wiring plus 20 fF of
routing in the driver. The core's share, about 21 fF, comes from the plan's
feasibility run on the signed-off core, whose drain port held 165 fF at tt with
C_pad at 120 fF and C_dev at 24 fF.

The default design
------------------

The table below comes from ``make sizing``, which runs ``gorharmonic size
--design designs/classf_driver.toml``, on the tree of the commit that added
this page.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - W, L, fingers
     - 30.40 um, 0.13 um, 20
   * - I_m needed, carried at 0.85 V and 0.15 V (ss_wcs_hot)
     - 1.890 mA, 1.893 mA
   * - C_dev at tt (Im(Y22)/omega), over the corners
     - 18.07 fF (18.13 fF), 18.05 fF to 18.16 fF
   * - C_ds, C_spiral, C_wire, C_pad
     - 300 fF, 150 fF, 40 fF, 91.93 fF
   * - L1, C1
     - 3.782 nH, 231.25 fF
   * - L2, C2, C3
     - 4.590 nH, 100 fF, 824 fF
   * - L3 (scale for the MIM corners)
     - 6.271 nH (0.9990)
   * - LM, CL
     - 12.206 nH, 220.01 fF
   * - Z(f0), Z(2f0), Z(3f0) with Q = 15 spirals
     - 379.3 ohm at 0.23 deg, 3.82 ohm, 1679 ohm at -0.36 deg
   * - f0 power reaching the 50 ohm output
     - 54.6 %
   * - Re Z(f0) and phase at C x 0.9 and 1.1
     - 321.3 ohm at 22.9 deg, 318.4 ohm at -22.9 deg
   * - least 2f0 path ratio (at C x 0.9)
     - 5.56

The closed form at the same C_ds and C2 gives 3.782 nH, 281.25 fF, 4.727 nH,
800 fF and 6.303 nH. C1 lost the 50 fF of L1's far end, and L2 and C3 follow
the 3 fF overlap.

Z(f0) is 379 ohm and not 550 ohm because the spirals' series resistance loads
the drain. L3 alone, at Q = 15, is about 1.4 kohm in parallel with R_load.
Only 54.6 % of the f0 power at the drain reaches the 50 ohm output, and the
L-section's inductor takes most of the rest (its loaded Q is 3.2 against a
spiral Q of 15). The chosen W is 30.4 um, against the 40 um of the core that
is built today. The core's generator does not read the record yet.

Acceptance
----------

Every sizing run checks both forms on ideal elements, with R_load at the load
node, in ngspice, and computes the same impedances with scikit-rf. It also
checks the re-solve with the node capacitances against the ideal form, without
spiral loss, and the sized network in both computations.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Default design
   * - |Z(2f0)| / R_load, both forms
     - below 0.01
     - 3.0e-14, 2.0e-14
   * - |Z(3f0)| / R_load, both forms
     - above 100
     - 8.6e11, 6.1e11
   * - |Z(f0) - R_load| / R_load, both forms
     - below 0.01
     - 2.5e-12, 2.1e-12
   * - phase of Z(f0), both forms
     - under 1 degree
     - 6.7e-12, 3.6e-11 degrees
   * - scikit-rf against ngspice, both forms and the sized network
     - 0.1 %
     - 7.7e-11, 7.7e-11, 2.2e-12
   * - re-solve against the ideal drain-fed form
     - 1 %
     - 9.7e-13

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
waits for the same bench. The spiral geometries, C_wire from a back-annotation
file and the core's values from the record are not built either. Each stands
in ``signoff/pending`` under ``gorharmonic:spiral`` or ``gorharmonic:size``.
