Design review
=============

The plan of the driver was reviewed before any design work by reviewers who
had only the requirements and the plan, and who worked concrete cases through
it. Findings 1 to 12 come from that round. Findings 13 and 14 were found after
it, by recomputing the voltage gain function and by reading the SG13G2 Process
Specification (section 2.13). Findings 15 to 17 come from a second reading of
the plan and the specification, in which nothing was simulated.

Each finding below gives the failing case, its severity, the fix, and the test
or run that covers it. A finding whose covering part is not built yet says so,
and the part stands in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The spiral ends put about 150 fF on a 300 fF drain budget and L1's far
       end adds 18 % to C1. Left out of the resonances, Z(f0) moves from
       313 ohm at -6 degrees to 155 ohm at -57 degrees and drain efficiency
       falls to about 25 %.
     - high
     - C_ds = C_dev + C_spiral + C_wire + C_pad, with C_pad solved last and a
       failure when it would be negative. The re-solve runs with the spiral
       model in the loop. C_wire comes from a committed back-annotation file.
     - Not built yet (``gorharmonic:network``, ``gorharmonic:spiral``,
       ``gorharmonic:bench:net``).
   * - 2
     - Every cap_cmim moves by 10 % together while the spirals and the device
       do not. Drain efficiency at ss, high R, high C, 85 C came to 43 % to
       45 %, under the 45 % row.
     - high
     - Score each candidate at both MIM corners and centre the resonance
       between them, bound the real part of the f0 load, size the L-section
       with the spiral's series resistance, aim for spiral Q of 15. The locked
       corners hold tt with the passives at both extremes.
     - Not built yet (``gorharmonic:network``, ``gorharmonic:size``). The
       corners are in the locked limits.
   * - 3
     - With an inductive drain load just below the 3f0 open, C_gd gives
       -64 ohm at the gate near 7.1 GHz. A 200 ohm gate resistor passes at
       the bias point, but mu is -0.13 at V_GS = 0.65 V and -0.30 at 0.85 V.
     - medium
     - A stabilising network at the gate, sized by the tool, and the
       ``stability`` bench at gate biases across the drive swing with mu
       above 1 as the project's own row.
     - ``r_stab`` is in the core at a starting value of 150 ohm. The bench is
       not built yet (``gorharmonic:bench:stability``).
   * - 4
     - The probe at the finger terminals carries only the device's 24 fF.
       De-embedding with the 300 fF total gives Z1 = 179 ohm at -55 degrees
       instead of 313 ohm at -6 degrees.
     - medium
     - The record names C_dev (device, per corner) and C_ds (equations only),
       and the ``drain`` and ``net`` benches use C_dev.
     - C_dev is read per corner by the ``dc`` bench on the extracted core, and
       ``tests/test_device.py`` tests its reader. The record and the two
       benches are not built yet (``gorharmonic:size``,
       ``gorharmonic:bench:drain``, ``gorharmonic:bench:net``).
   * - 5
     - C2 is an input from which L2 and C3 are derived, so a 30 % higher C2 at
       the tool's input re-tunes the tank and no row moves.
     - high
     - The ``c2_shift`` patch raises C2 where the record's value becomes the
       MIM's dimensions, which the generator and the layout share.
     - Not built yet (``gorharmonic:fault:c2_shift``). The core already takes
       every capacitor's dimensions from the generator's device plan.
   * - 6
     - Over the MIM corners the clean design's 3f0 open moves from 7.00 GHz to
       7.70 GHz, more than ``c2_shift`` moves it (7.11 GHz), so a magnitude
       row at 3f0 cannot tell the fault from the corners.
     - medium
     - A second entry of the fault on the phase of Z(3f0) within 30 degrees,
       at tt only with that written reason.
     - Not built yet (``gorharmonic:fault:c2_shift``).
   * - 7
     - The misprint in the current harmonics is the stray I_m in the rho term
       of (13): at beta = pi, I_m = 2, rho = 0.3 the integral gives 0.8913 and
       the printed form 1.1459. At I_m = 1 both agree.
     - medium
     - (13) is listed as the erratum, and the printed forms are tested at
       I_m = 2 and rho = 0.3.
     - ``tests/test_theory.py`` compares the printed (12) to (16) with the
       integrals at beta = 0.6 pi, pi and 1.3 pi: (13) as printed is off by
       more than 10 % at each, its corrected form and the others agree within
       1e-9. The errata are in the theory page of the user guide.
   * - 8
     - The PCell's ``d`` is the inner diameter. Handing d_out as ``d`` draws
       375 um instead of 282 um, 9.9 nH instead of 6.3 nH, and every bench and
       LVS still agree with each other.
     - medium
     - The model derives d_out from ``d`` as the PCell draws it, and a KLayout
       test measures each built spiral against the model.
     - Not built yet (``gorharmonic:spiral``, ``gorharmonic:cell:spiral_l1``
       to ``spiral_lm``).
   * - 9
     - At ff, low R, high C, -40 C the total DC power is 680 uW at nominal
       supplies and 748 uW to 776 uW with both supplies 5 % high.
     - medium
     - DC power is budgeted at 710 uW at that point, and the replica is fixed
       at 1:20 with bias power at most 10 uW.
     - The 1:20 replica and the 10 uW bias row are built: ``core_pbias`` is at
       most 8.34 uW over the locked corners (``signoff run``, spec) and at most
       9.36 uW over the core's crossing grid with both supplies 5 % high
       (``make crossings``). The driver's total DC power at that point is not
       run yet (``gorharmonic:crossings``).
   * - 10
     - R_feed (C_c + C_gg) = 50 kohm x 1.07 pF = 53 ns, about 130 cycles, and
       the gate's DC level drifts under drive. From 150 to 1200 cycles drain
       efficiency falls from 43.4 % to 42.6 % at the worst corner.
     - medium
     - The cycle count comes from the slowest time constant of the whole
       bench. R_feed is chosen with its settling cost written down, and the
       bench fails when the DC power of its last two windows differs by more
       than 0.1 %.
     - R_feed = 20 kohm with its cost is written in the core's page
       (21 ns, about 360 cycles to settle to 0.1 %). The bench is not built
       yet (``gorharmonic:bench:tran``).
   * - 11
     - At C x 0.9 the Block 2 path and the L-section come near a series
       resonance at 2f0 (23 ohm against Block 1's 13.8 ohm). H2 is -26.3 dBc
       at ss, low C, 27 C and -24.7 dBc with the resonance recentred.
     - medium
     - The tool keeps the 2f0 path to the load at least three times Block 1's
       impedance over the MIM corners.
     - Not built yet (``gorharmonic:network``, ``gorharmonic:bench:net``).
   * - 12
     - ``.four`` analyses only the last period before the end of the run, and
       the planned run ends after the RF burst.
     - medium
     - Fourier analysis on a window cut from the steady state.
     - Not built yet (``gorharmonic:bench:tran``).
   * - 13
     - The printed (2) with k3 = -1/6 gives delta = 6/7, not 2/sqrt(3). The
       paper's delta of 0.55 at k2 = 1, k3 = -0.16 also needs +k2.
     - high
     - The tool uses cos(theta) + k2 cos(2 theta) + k3 cos(3 theta) and lists
       the printed signs as an erratum.
     - ``tests/test_theory.py``: delta at (0, -1/6) equals 2/sqrt(3) within
       1e-4, delta at (1, -0.16) is 0.543 (0.55 within 1e-2), and the printed
       signs give 6/7.
   * - 14
     - TopMetal2 sheet resistance spans 7.5 to 14.5 mohm/sq with 3800 ppm/K,
       so at 85 C and the high limit a spiral's series resistance is 1.61
       times typical and a Q of 15 falls to about 9.
     - high
     - The locked corners carry ``rsh_tm2`` and ``rsh_tm1`` at the limits,
       and the spiral model applies the temperature coefficients.
     - The corners are in the locked limits. The model is not built yet
       (``gorharmonic:spiral``).
   * - 15
     - The drive level is never fixed. The starting point needs 0.4 V at the
       gate, and with no input inductor a 50 ohm source needs an EMF of about
       0.4 V, an available power of -4 dBm, above the output power. The gain
       row counts only the power delivered into the mismatched input, so it
       can read 10 dB while a user who supplies -20 dBm gets a device that
       barely conducts. A bench could also raise the drive at one corner and
       lower it at another.
     - high
     - One source EMF behind 50 ohm for every corner and row, given as the
       required RF_IN level in the port table and the datasheet, with the
       available input power and the transducer gain printed beside the gain
       row.
     - The case holds on the core: an ngspice AC run of the schematic core
       at tt, driven from 50 ohm with DRAIN held at 0.6 V, gives
       v(gate)/EMF = 0.94, so 0.4 V at the gate needs 0.43 V of EMF
       (-3.5 dBm available) while the core takes 9.5 uW (-20.2 dBm). The
       bench and the datasheet are not built yet
       (``gorharmonic:bench:tran``, ``gorharmonic:view:datasheet``).
   * - 16
     - The stability bench sweeps only frequency and gate bias. At -40 C and
       the low TopMetal2 limit a spiral's resistance is 0.51 of typical, so
       the drain impedance near 3f0 and the negative conductance fed back
       through C_gd roughly double, while the low-R corner also shrinks the
       rppd stabiliser. A design with mu just above 1 at tt can fall below 1
       at ff_bcs_cold.
     - high
     - Run the stability bench at every locked corner, size the stabiliser at
       the worst one, and fail when mu is 1 or less at any of them.
     - Not built yet (``gorharmonic:bench:stability``).
   * - 17
     - The preferred extraction of the driver adds only wiring capacitance,
       and its checks (a schematic match and half of Magic's capacitance) do
       not notice missing resistance. 300 um of 2 um TopMetal1 in Block 1 is
       3.8 ohm at the high limit and 85 C, about as much as L1's own loss at
       Q = 15.
     - high
     - The driver's own extraction must carry wiring and via resistance, with
       a test that a known long wire appears with its hand-calculated
       resistance. The core is extracted by ``signoff`` with
       ``parasitics = "rc"``.
     - The core's extraction holds 263 wiring resistors (``signoff run``,
       pex). The driver's extraction is not built yet
       (``gorharmonic:extraction``).
