Design review
=============

The plan of the driver was reviewed before any design work by reviewers who
had only the requirements and the plan, and who worked concrete cases through
it. Findings 1 to 12 come from that round. Findings 13 and 14 were found after
it, by recomputing the voltage gain function and by reading the SG13G2 Process
Specification (section 2.13). Findings 15 to 17 come from a second reading of
the plan and the specification, in which nothing was simulated. Findings 18
to 21 come from a feasibility run and a stability probe on the extracted
``classf_core``, with the drain-fed network built of cap_cmim devices and
spirals of Q = 15, after the core was signed off. Findings 22 to 26 come from
one review of findings 18 to 21 and of the plan changes that follow from them,
held with only the requirements, the plan and the feasibility benches in hand.
Finding 27 comes from a comparison of the spiral model with a published
measurement, findings 28 and 33 from a reading of the sizing tool against its
own output, and findings 29 to 32 from one review of the plan changes that
followed, with a third feasibility run of the whole driver in hand. Finding 34
comes from a probe of the shield check with a case it should fail, and
finding 35 from running the tool as a new user would. Finding 40 comes from
sensitivity runs of the schematic driver with every spiral's inductance
scaled, and findings 41 to 45 from one review of the inductance change that
followed. Findings 36 to 39 come from the review of the layout plan; their
rows below give what the driver's layout and its own extraction measured, and
where the fix belonged to the back-annotation or the coupling between
spirals, the row gives the part that was built for it. Finding 44 concerns
the coupling between spirals too.
Findings 46 to 48 come from one review of the plan's drive closure and the
choice on the extracted block, held with the built extracted driver in hand.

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
     - ``tests/test_network.py`` checks that the re-solve with spiral-end and
       wiring capacitance at every node gives the same Z(f0), Z(2f0) and
       Z(3f0) as the ideal drain-fed form within 1 % for both L-section forms
       (``test_resolve_matches_the_ideal_form``), and that the same
       capacitances left unabsorbed move the f0 load by more than 45 degrees
       (``test_unabsorbed_nodes_detune``). ``gorharmonic size`` runs the same
       comparison in ngspice on every sizing, with the spiral model's own
       end and overlap capacitances, and then runs the sized network with
       the spiral subcircuits in the loop. C_wire is an estimate in the
       design file until the back-annotation file exists
       (``gorharmonic:size:c_wire``). The ``net`` bench is not built yet
       (``gorharmonic:bench:net``).
   * - 2
     - Every cap_cmim moves by 10 % together while the spirals and the device
       do not. Drain efficiency at ss, high R, high C, 85 C came to 43 % to
       45 %, under the 45 % row.
     - high
     - Score each candidate at both MIM corners and centre the resonance
       between them, bound the real part of the f0 load, size the L-section
       with the spiral's series resistance, aim for spiral Q of 15. The locked
       corners hold tt with the passives at both extremes.
     - ``tests/test_network.py`` moves every MIM by plus and minus 10 % and
       compares the real part of the f0 load and the 2f0 path ratio with
       series and parallel sums worked out separately
       (``test_mim_corner_by_hand``). ``gorharmonic size`` centres L3 between
       the two MIM corners and writes the real part of the f0 load at each
       corner into the sizing record. The corners are in the locked limits.
       The sizing test with the shortest bench at ss, high R, high C, 85 C
       waits for the ``tran`` bench (``gorharmonic:bench:tran``).
   * - 3
     - With an inductive drain load just below the 3f0 open, C_gd gives
       -64 ohm at the gate near 7.1 GHz. A 200 ohm gate resistor passes at
       the bias point, but mu is -0.13 at V_GS = 0.65 V and -0.30 at 0.85 V.
     - medium
     - A stabilising network at the gate, sized by the tool, and the
       ``stability`` bench at gate biases across the drive swing with mu
       above 1 as the project's own row.
     - ``r_stab`` (150 ohm) and the gate shunt (1.2 kohm, 0.25 pF) are in the
       core at the plan's starting values. The ``stability`` bench steps the
       gate from 0.45 V to 0.85 V at every locked corner with mu above 1 as a
       row, met on the schematic (``signoff sim signoff/classf_driver.toml stability`` on the schematic: least mu 1.00022 (tt_bcs_cold, at 0.1 GHz where both ports reflect nearly fully), K at the least in-band mu at least 1.88, the least K anywhere 1.10 (ff_bcs_cold, 2.15 GHz)). ``make
       choose`` sizes the shunt for the width: 1.2 kohm holds and 1.5 kohm
       fails (mu 0.970 at ff_bcs_cold), and the record keeps the shunt with
       its worst mu and K.
   * - 4
     - The probe at the finger terminals carries only the device's 24 fF.
       De-embedding with the 300 fF total gives Z1 = 179 ohm at -55 degrees
       instead of 313 ohm at -6 degrees.
     - medium
     - The record names C_dev (device, per corner) and C_ds (equations only),
       and the ``tran`` bench's drain figures and the ``net`` bench use C_dev.
     - C_dev is read per corner by the ``dc`` bench on the extracted core, and
       ``tests/test_device.py`` tests its reader. The sizing record keeps
       C_dev by corner apart from C_ds. ``tests/test_sizing.py`` checks that
       the reader the benches use returns C_dev and not C_ds
       (``test_bench_reads_c_dev_not_c_ds``), and a planted patch that reads
       C_ds in its place (``tests/faults/c_dev_read_as_c_ds.patch``) makes
       that test fail (``test_fault_c_dev_read_as_c_ds``). The ``tran`` bench's
       drain figures and the ``net`` bench take C_dev of their own corner from the record
       (``tests/test_tran.py`` de-embeds a synthetic drain with a known C_dev,
       which a factor of 2 or a wrong sign fails, and ``tests/test_driver.py``
       holds the two benches to each other at tt).
   * - 5
     - C2 is an input from which L2 and C3 are derived, so a 30 % higher C2 at
       the tool's input re-tunes the tank and no row moves.
     - high
     - The ``c2_shift`` patch raises C2 where the record's value becomes the
       MIM's dimensions, which the generator and the layout share.
     - ``tests/faults/c2_shift.patch`` raises C2 where the driver's
       generator turns the record's value into the MIM's side. On the
       schematic it moves H3 from -52.6 dBc to -50.9 dBc at tt_bcs_cold, far
       inside the -15 dBc row, so the entry on the H3 row is a listed miss
       (``classf_driver:faults:c2_shift_h3``).
   * - 6
     - Over the MIM corners the clean design's 3f0 open moves from 7.00 GHz to
       7.70 GHz, more than ``c2_shift`` moves it (7.11 GHz), so a magnitude
       row at 3f0 cannot tell the fault from the corners.
     - medium
     - A second entry of the fault on the phase of Z(3f0) within 30 degrees,
       at tt only with that written reason.
     - The second entry sits on the ``net`` bench's 3f0 phase row at tt. On
       the schematic that row already misses (63.2 degrees, because the
       schematic lacks the drain wiring that the sizing budgets for the
       layout), so the fault cannot turn it from pass to fail and stands as a
       listed miss (``classf_driver:faults:c2_shift_3f0``, 35.9 degrees with
       the fault).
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
     - The spiral model derives d_out from ``d`` as the PCell draws it and
       refuses a ``d`` that the PCell would enlarge
       (``tests/test_spiral.py``, ``test_hand_geometry`` and
       ``test_least_inner_diameter_passes_and_just_below_fails``).
       ``tests/test_spiral_cells.py`` measures each built spiral's outer
       extent and inner opening on TopMetal2 and finds the model's d_out and
       d_in within one grid step (``test_drawn_spiral_matches_the_model``).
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
     - R_feed = 20 kohm with its cost is written in the core's page. The
       ``tran`` bench settles 300 cycles from the operating point and fails
       when the DC power of its two windows differs by more than 0.1 %
       (``tests/test_tran.py``, a case at 0.099 % and one at 0.101 %), and
       its short form agrees with a 420-cycle run at tt within 0.1 % in DC
       power (``tests/test_driver.py``
       ``test_short_form_against_a_420_cycle_run``).
   * - 11
     - At C x 0.9 the Block 2 path and the L-section come near a series
       resonance at 2f0 (23 ohm against Block 1's 13.8 ohm). H2 is -26.3 dBc
       at ss, low C, 27 C and -24.7 dBc with the resonance recentred.
     - medium
     - The tool keeps the 2f0 path to the load at least three times Block 1's
       impedance over the MIM corners.
     - ``gorharmonic size`` keeps the 2f0 path at least three times Block 1's
       impedance over the MIM corners and refuses a record when no R_load
       candidate does. ``tests/test_network.py``
       (``test_c2_150_breaks_the_bound_at_the_low_corner``) and
       ``tests/test_sizing.py`` (``test_refusal_names_the_largest_c2``) test the
       bound. The ``net`` bench prints the plane's impedances at every
       corner, cap_bcs included, and holds its rows at tt.
   * - 12
     - ``.four`` analyses only the last period before the end of the run, and
       the planned run ends after the RF burst.
     - medium
     - Fourier analysis on a window cut from the steady state.
     - The ``tran`` bench analyses the last window before the drive goes
       off. Its Fourier post is held to a hand calculation of a signal with
       known harmonics and to ngspice's own ``fourier`` on the same window
       (``tests/test_tran.py``).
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
     - The corners are in the locked limits, and the spiral subcircuit reads
       them with ngspice's temperature. ``tests/test_spiral.py`` checks the
       model's resistance at 85 C and the high limit against the hand figure
       of 1.61 (``test_resistance_at_the_high_corner_by_hand``) and the
       subcircuit against the Python model at ss_wcs_hot. No bench runs the
       spirals at every sign-off corner yet (``gorharmonic:bench:tran``,
       ``gorharmonic:bench:net``).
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
       sizing record now holds the one EMF (0.5062 V, -1.93 dBm available on
       the default design), the ``tran`` bench drives every corner and
       sample with it and prints ``pin_uw``, ``gain_db`` and ``pavail_dbm``
       (``doc/classf_driver.rst``). The datasheet is not built yet
       (``gorharmonic:view:datasheet``).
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
     - The ``stability`` bench runs at every locked corner and mismatch
       sample in ``signoff run`` (``signoff sim signoff/classf_driver.toml stability`` on the schematic: least mu 1.00022 (tt_bcs_cold, at 0.1 GHz where both ports reflect nearly fully), K at the least in-band mu at least 1.88, the least K anywhere 1.10 (ff_bcs_cold, 2.15 GHz)). ``make
       choose`` sizes the shunt against those rows at every locked corner
       (1.2 kohm on the default design).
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
   * - 18
     - With a 0.43 V EMF behind 50 ohm, the gate of the extracted core sees
       0.36 V to 0.38 V at ss_wcs_hot. Drain efficiency there is 43.6 %, under
       the 45 % row, while tt gives 62.5 %.
     - high
     - One source EMF of 0.50 V peak for every corner, row and sample, given
       as the RF_IN level. Drain efficiency at ss_wcs_hot is then 51.7 %.
     - The EMF comes from an AC run of the core's gate network at tt in
       ``gorharmonic size``, and the ``tran`` bench reads it from the record
       at every corner. On the schematic the gate reaches 0.380 V to 0.388 V
       and the drain efficiency is at least 52.6 % (ss_bcs_hot), from
       ``signoff sim signoff/classf_driver.toml tran``
       (``tests/test_driver.py`` ``test_gate_amplitude_in_the_transient``).
       The extracted driver is not built yet.
   * - 19
     - At R_load = 550 ohm and the low MIM corner, the 2f0 path through
       Block 2 and the L-section is only 1.2 times Block 1's impedance against
       a bound of 3. H2 at ss_bcs_hot is -26.8 dBc, close to the -25 dBc row.
     - high
     - C2 = 100 fF, which gives a ratio of 4.9 and -33.5 dBc at ss_bcs_hot.
       ``gorharmonic size`` writes the ratio into the record and refuses a
       record when no R_load meets the bound for the given C2.
     - As for finding 11, the tool test at C2 = 150 fF and R_load = 550 ohm
       with Q = 15 inductors finds the least ratio under 3 at the low MIM
       corner (``test_c2_150_breaks_the_bound_at_the_low_corner``), and
       ``gorharmonic size`` refuses when no candidate meets the bound and
       names the largest C2 that would (``test_refusal_names_the_largest_c2``).
       With the spiral model in the loop the ratio no longer falls steadily
       with C2. At 100 fF it is 3.27 at 500 ohm and 2.78 at 550 ohm, and at
       150 fF it is 3.26 at 500 ohm, so the default design runs at 500 ohm
       (``make sizing``). The ``net`` bench at cap_bcs is not built yet
       (``gorharmonic:bench:net``).
   * - 20
     - On the extracted core alone, 420 cycles at a 2 ps maximum step took
       115 s to 150 s per run. The 13 corners and 10 samples then need about
       25 to 30 minutes of 2 cores, and the extracted spirals and wiring will
       lengthen each run, so the whole CI run would come near its 60 minutes.
     - medium
     - A short form of ``tran`` for CI, fixed by cycle count and step, whose
       runs in one ``signoff run`` take at most 25 minutes on 2 cores. The
       long form runs outside CI. At 200 cycles the DC power agreed with
       400 cycles within 0.1 %.
     - A short run of the schematic driver takes about 10 s of one core, and
       the 23 runs of one ``signoff run`` about 4 CPU minutes (``signoff sim
       signoff/classf_driver.toml tran --samples 10``). The extracted driver
       will lengthen them.
   * - 21
     - The core's 150 ohm series stabiliser outweighs the -64 ohm at 7.1 GHz,
       but below f0 the drain is inductive through L3. The least mu is 0.61
       at 2.35 GHz at the bias point at ff_bcs_cold, and -0.83 at 0.72 GHz
       with the gate at 0.85 V. With 50 ohm at both ports, abs(S11) exceeds 1
       at gate levels of 0.65 V and 0.85 V.
     - high
     - A shunt of 1.5 kohm rppd and 0.25 pF cap_cmim from the gate to VSS
       beside the 150 ohm series resistor, which gives a least mu of 1.0003
       (1.6 kohm fails). The source EMF then becomes 0.57 V to keep 0.43 V at
       the gate at tt. A series resistor alone would need 800 ohm and cost
       19 points of drain efficiency at tt.
     - The shunt (1.2 kohm rppd and 0.25 pF cap_cmim, the plan's starting
       values) is placed in ``classf_core`` and in the record, and the rows
       are measured with it in place. Its sizing for stability waits for the
       ``stability`` bench (``gorharmonic:bench:stability``).
   * - 22
     - The locked corners tie the TopMetal sheet resistance to the rppd
       corner, but the two layers vary apart. At ff, -40 C, low C and a gate
       level of 0.70 V, mu is 1.0003 at the locked corner, 0.986 with the
       shunt 10 % high, and 0.978 at 2.08 GHz with the rppd at its high
       limit, TopMetal2 at 7.5 mohm/sq and VDD_PA at 0.63 V. Gate steps of
       0.45 V, 0.65 V and 0.85 V miss the minimum near 0.70 V.
     - high
     - The tool sizes the stabiliser for mu above 1 and K of at least 1.05 at
       its worst point. A 1.2 kohm shunt held K at 1.117 there with a 0.58 V
       EMF. Mu cannot carry the margin, because it equals 1/abs(S22) wherever
       abs(S12 S21) is tiny. The ``stability`` bench steps the gate by
       0.05 V, and the crossing grid adds the rppd corner against the metal
       corner and VDD_PA at plus and minus 5 %.
     - The ``stability`` bench steps the gate by 0.05 V and runs the supplies
       at plus and minus 5 % behind 1 nH and 0.5 ohm, with K at the least
       in-band mu as a row of at least 1.05 (met on the schematic, least
       1.88). ``make choose`` sizes the shunt against it at every locked
       corner, and the crossing grid is not run (``gorharmonic:crossings``).
   * - 23
     - The CI budget of the transient leaves out the fault trials. Each
       ``[[fault]]`` on a ``tran`` row is simulated again in a copy, which
       adds up to 26 runs and two rebuilds to the 23. A 200-cycle run took
       67 s to 87 s, so 49 runs need 27 to 36 minutes of 2 cores. The
       settling check can also pass an unsettled run. At 200 cycles the DC
       power at ss_wcs_hot is 0.106 % below the 420-cycle value, while the
       two-window check reads 0.024 %.
     - high
     - The CI budget counts the fault trials. The transient starts from
       settled voltages on the coupling and stabiliser capacitors, and a test
       compares the short form with a 420-cycle run at one corner within
       0.1 % in DC power.
     - The transient starts from the settled operating point and its short
       form agrees with a 420-cycle run (``tests/test_driver.py``). No
       ``[[fault]]`` sits on a ``tran`` row yet, so the trials of
       ``c2_shift`` and ``l1_missized`` are not counted yet
       (``gorharmonic:fault:c2_shift``, ``gorharmonic:fault:l1_missized``).
   * - 24
     - With EN low the gate sits at 0 V but still swings 0.445 V at the
       0.57 V EMF, and the device conducts on the peaks. It takes 8.6 uW at
       tt and 41.3 uW at ff_bcs_hot and puts -26.6 dBm and -23.9 dBm on
       RF_OUT, mostly through C_gd. Nothing is overstressed (drain peak
       0.68 V).
     - medium
     - A gate clamp to VSS switched by the inverse of EN, and the off state
       measured with RF present. The project's own rows ask for DC power of
       at most 1 uW and RF_OUT of at most -40 dBm with EN low and the fixed
       EMF at RF_IN.
     - The core has a 20 um clamp switched by ENB, and the ``off`` bench
       runs the driver with EN low and the record's EMF at every locked
       corner: at most 0.081 uW (ff_bcs_hot) and -43.0 dBm at RF_OUT
       (ff_wcs_cold) on the schematic (the ``off`` bench of ``signoff
       run``).
   * - 25
     - At ss_wcs_hot with the shunt stabiliser, a 0.57 V EMF and C_pad cut to
       hold C_ds, drain efficiency is 49.8 % at 50 fF per spiral end and
       48.8 % at 60 fF. Both are under the 50 % budget held for the 45 % row.
       C_pad runs out near 65 fF per end, before the driver's drain wiring is
       counted.
     - medium
     - Budget the sizing at 50 fF per end plus a wiring estimate, and move
       the drain resonance toward the high-C corner (L3 x 0.95 gained
       3.2 points). The tool fails when C_pad would be negative, as planned.
     - The spiral model now gives each end its own capacitance (21 fF to
       62 fF on the default design), the design file holds 40 fF of drain
       wiring, and ``gorharmonic size`` solves C_pad last and fails when it
       would be negative (``tests/test_network.py``
       ``test_c_pad_at_zero_passes_and_just_below_fails``,
       ``tests/test_sizing.py`` ``test_bad_input_fails``). Moving the drain
       resonance toward the high-C corner waits for the ``tran`` bench that
       judges it, which now runs (``gorharmonic:size:high_c_resonance``).
   * - 26
     - The shunt stabiliser dissipates 60 uW at tt (56 uW at ss_wcs_hot), so
       the power gain cannot exceed 5.2 dB at tt even with an otherwise
       lossless input. The measured gain was 0.4 dB to 3.7 dB, and the
       available input power (-0.9 dBm) exceeds the output at every corner.
     - low
     - The gate shunt stays, because drain-side dampers and gate traps open
       at f0 lost to it (the one pairing that passed cost 10 points of drain
       efficiency at tt). The gain row is measured and printed as a stretch
       row, with the gain of the chosen stabiliser beside it.
     - The ``tran`` bench prints the gain at every corner, 1.1 dB to 4.0 dB on
       the schematic with the clamp in place, beside ``pin_uw`` and
       ``pavail_dbm`` (``gorharmonic:stretch:gain``).
   * - 27
     - The one-face skin correction, t/(delta (1 - exp(-t/delta))), is 2.02
       for TopMetal2 at 2.44 GHz. A measured SG13G2 octagon ("Using OpenEMS
       with IHP SG13 (Python Interface)", section "Testcase: Octagon Inductor
       L3_2n0") shows 1.25 at 2.455 GHz, and the model's Q for it is 0.68 of
       the measured Q.
     - high
     - A skin expression with a named source that reproduces the measured
       R(f), with R within 15 % at 2.455 GHz and 10 % from 0.1 GHz to
       0.4 GHz, Q within 15 % and L within 10 %, shield capacitance off. A
       miss stands listed. The subcircuit's R follows frequency at 2f0 and
       3f0.
     - The model takes Dowell's single-layer expression, built in SPICE as
       an R-L ladder per layer. ``tests/test_spiral.py`` holds it against the
       measurement copied into ``tests/fixtures/``: Q -5.6 % and L +9.2 %
       meet their bounds, R at 2.455 GHz (+26.0 %) and at 0.4 GHz (+11.2 %
       against the lower die) miss on the pessimistic side and stand in
       ``signoff/pending`` (``gorharmonic:spiral:octagon_r_f0``,
       ``gorharmonic:spiral:octagon_r_low``). The same file holds the ladder
       in ngspice against the expression at f0, 2f0 and 3f0 (within 0.3 %).
   * - 28
     - The width was sized for R_load = 500 ohm, but with the spirals' loss
       the drain sees 325.8 ohm, so the flat-top swing falls 35 % short. It
       was sized at ss_wcs_hot, yet ss_wcs_cold carries less current at
       V_GS = 0.85 V and V_DS = 0.15 V.
     - high
     - The width is sized on the drain's own f0 load at the least-current
       corner, read at the width itself, to a fixed point with the network.
       The record keeps R_load and the drain's load apart.
     - ``tests/test_sizing.py``: the fixed point settles and a case built not
       to fails, the least-current corner is taken with two corners in both
       orders, and the sized network's drain load row holds within 5 % on
       the default design (4.4e-12 after 3 passes, sizing corner
       ss_wcs_cold, in ``make sizing``).
   * - 29
     - Under the rule of finding 28 the width at 150 ohm on 0.40 V is 72 um
       to 79 um, where DC power at ff_wcs_cold reaches 726 uW to 749 uW and
       C_pad falls to 0.4 fF; at 200 ohm on 0.45 V it is 74 um and 758 uW.
     - high
     - The width is capped inside the fixed point by the DC budget at the
       low-R, cold corners with the supplies 5 % high and by C_pad of at
       least 10 fF, and the record states the swing shortfall.
     - ``tests/test_sizing.py``: a width just under the budget is kept and
       one just over is capped with its shortfall, and C_pad caps a width.
       On the default design's chosen pair (150 ohm, 0.40 V, ``make
       sizing``) the DC estimate caps W at 61.8 um of 69.0 um, 11.9 % short
       of the flat top.
   * - 30
     - The candidate estimate is optimistic by 0.87 dB at 140 ohm to 3.41 dB
       at 500 ohm against the transient, its DC power 10 % to 12 % low, and
       it ranks 300 ohm on 0.55 V first, 0.8 dB behind the transient's best.
     - high
     - The estimate only prunes, and ``make choose`` rescores the three
       leading pairs with the short ``tran`` bench.
     - The estimate ranks every pair of the design and marks the three
       leading ones in the record (``tests/test_sizing.py``
       ``test_default_choice``, and the estimate against a hand calculation
       in ``test_default_estimate_by_hand``). ``make choose`` rescored the
       three leading pairs with the short ``tran`` bench and picked 0.50 V
       with 300 ohm (-8.88 dBm against -9.08 dBm for the estimate's first,
       ``designs/classf_driver.choice.toml``). Against the transient the
       estimate is 1.42 dB to 1.63 dB high in output and 21.2 % to 22.3 %
       high in DC power at both ends of the candidate list
       (``test_estimate_against_the_transient``, listed in
       ``signoff/pending``).
   * - 31
     - At 150 ohm the MIM corners put the magnitude of Z(2f0) at 10.5 ohm to 12.5 ohm
       against 7.5 ohm and turn the f0 load by up to 16.2 degrees, so tuning
       rows held over the corners fail on process spread alone.
     - medium
     - The sized network's rows hold at the typical capacitor corner; the
       same figures are printed and recorded at both MIM corners.
     - ``gorharmonic size`` prints and records the MIM corners' figures
       beside the rows (``tests/test_sizing.py``
       ``test_default_sizing_prints_the_table``). The ``net`` bench holds
       its rows at tt only, with the written reason in
       ``signoff/classf_driver.toml``, and prints the same figures at every
       other corner.
   * - 32
     - With current at both faces the octagon's R is still 25 % high at
       2.455 GHz and 13 % to 26 % high from 0.1 GHz to 0.4 GHz, where it does
       not fall to the DC value. Loss overstated below f0 damps the band
       where the stabiliser's margin sits.
     - medium
     - The R(f) bounds of finding 27 instead of a fixed form, the ``stability``
       bench with the spirals' low-frequency resistance below f0, and a
       statement that the measurement checks neither multi-turn proximity
       loss nor the shield capacitance.
     - The ladder falls to the DC resistance below f0 (1.624 ohm at 0.1 GHz
       against a DC value of 1.623 ohm for the octagon, printed by
       ``tests/test_spiral.py`` ``test_octagon_against_the_measurement``),
       and the user guide
       states what the measurement does not check. The ``stability`` bench
       sweeps from 0.1 GHz with that model in the driver.
   * - 33
     - ``freq`` of the spiral subcircuit defaulted to 2.44 GHz and was not
       written by the generator or the extraction, so at ``--f0 5.8e9`` every
       downstream netlist was 35 % optimistic in Q.
     - medium
     - ``freq`` had no default and was written from the record into every
       netlist. Since finding 45 the subcircuit takes no ``freq`` at all: its
       series inductor is the DC inductance ``lind`` less the skin ladder's
       DC inductance, and the ladder follows frequency by itself, so no
       netlist can carry a frequency from another band.
     - ``tests/test_spiral.py`` ``test_subcircuit_needs_lind`` (a deck
       without ``lind`` stops) and ``test_subcircuit_agrees_with_python``
       (the subcircuit against the Python model at 0.1 GHz, f0, 2f0 and
       3f0), ``tests/test_sizing.py``
       ``test_spirals_take_f0_at_another_band`` (at 5.8 GHz every spiral
       cell carries the ``lind`` of its own drawn geometry).
   * - 34
     - The shield check passed a solid, unslotted Metal1 plate under a spiral,
       because a ring was the only loop it looked for.
     - medium
     - The check fails a shield that is not slotted.
     - ``tests/test_shield_check.py`` ``test_solid_plate_fails_as_not_slotted``
       and ``test_strips_one_grid_step_too_wide_fail`` (strips of 4.015 um),
       with the four spiral cells still passing (``make shield``) and
       ``shield_deleted`` still caught by ``signoff run``.
   * - 35
     - ``gorharmonic size --design F --out F`` deleted the design file before
       any check, and ``--f0 0 --out G`` deleted G.
     - high
     - The record goes through a staged file that is renamed after every row
       passed, only a file with the tool's own ``about`` line is ever
       removed, and ``--out`` equal to an input is refused.
     - ``tests/test_cli.py`` (each case, a foreign file left alone, the
       staged file gone after every kind of failure, exit statuses 0 to 3),
       with the theory guards and the input ranges in ``tests/test_theory.py``
       and ``tests/test_sizing.py``.
   * - 36
     - The drain node's wiring uses up the slack that the C_ds target leaves
       for C_pad, because the PCell's leads sit on one side and the third
       drain spiral reaches the junction over about one cell side; past the
       slack the width cap shrinks the device instead of refusing.
     - high
     - The floorplan puts L1 and L2, which carry the 2f0 short and the 3f0
       tank, face to face across the channel with the core just above their
       junction, and L3, whose branch is only the supply feed, reaches it on
       a 3 um TopMetal2 feed. ``make backannotate`` writes the drain node
       (wiring and the spirals' ends beyond the model, 76.9 fF) into
       ``designs/classf_driver.wiring.toml``, which the sizing reads; C_ds
       rose from 300 fF to 340 fF, C_pad keeps 10 % of the drain node's
       wiring above its 10 fF floor, and a pair whose worst-corner output
       estimate, less its measured 1.7 dB of optimism, falls under -12 dBm
       is refused.
     - ``make extract`` prints the drain node (61.5 fF of wiring on the
       extracted driver, 52 fF of top wiring and 9.7 fF in the core);
       ``tests/test_sizing.py`` ``test_a_drain_node_past_the_slack_is_refused``
       (200 fF of drain wiring, refused) and
       ``test_output_just_past_the_floor_is_refused`` (just inside and just
       past the floor); ``tests/test_backannotate.py``
       ``test_the_least_c_pad_keeps_a_tenth_of_the_drain_node``; the
       committed back-annotation, which the default sizing reads, passes.
   * - 37
     - Spacing alone cannot hold the 3f0 termination against the coupling
       between spirals.
     - medium
     - ``make extract`` estimates M and k of every pair from the segment
       sums over the drawn layout, placed by each cell's orientation and
       position and checked against its LA and LB labels; ``make
       backannotate`` writes k into the back-annotation file; the sizing's
       whole-network solves of L3 and C_pad include the mutual inductances;
       and the ``tran``, ``net`` and ``stability`` benches write the same K
       elements at their decks' top level, where ngspice reaches the
       series inductors inside the schematic's and the extracted driver's
       spiral instances. ``benches/floorplan.py`` (``make floorplan``) lays
       the driver out in all 16 orientations and keeps the one whose
       couplings move the terminations least; the drawn one ties with its
       mirror twin and is kept. In the drawn grid the two cells of a column
       couple most (L1 with L3 at -0.0198, L2 with LM at -0.0123), and no
       sign pattern cancels L1 with L3.
     - ``make floorplan`` of the change that coupled the spirals (Z(3f0) at
       tt from 796 ohm at 8.6 degrees to 733 ohm at 20.4 degrees with the
       drawn orientation, to 827 ohm at -8.2 degrees at best with L1 and L3
       opposed, before any re-solve); ``tests/test_coupling.py`` (the
       drawn table, mirroring that turns the sign, both orders, a label
       0.02 um off, garbled and missing inputs); ``tests/test_network.py``
       ``test_series_pair_carries_two_m`` and
       ``test_loaded_secondary_by_hand`` (the sizing's network against
       L1 + L2 + 2M and a loaded secondary by hand, to 1e-12) and
       ``test_resolve_holds_the_open_and_the_resonance_with_couplings``;
       ``tests/test_ac.py``
       ``test_coupled_network_in_ngspice_against_its_own_solve``; the 3f0
       row in ``signoff run`` on the extracted driver with the couplings.
   * - 38
     - Coupling capacitance between network nodes detunes the 3f0 open unseen
       by a ground-only back-annotation.
     - medium
     - The drain and block1 wires never run side by side: L1's block1 lead
       goes straight to C1 at the channel's left edge, 65 um below the drain
       stub. The extraction keeps every coupling above 0.1 fF and prints
       the four pairs, the back-annotation carries them, and the sizing
       holds each in its own slot (drain to block1 across L1, drain to tank
       across L2 and C2, tank to load as part of C3, load to output across
       a low-pass LM).
     - ``make extract``: drain to block1 under 0.001 fF, drain to tank
       0.74 fF, tank to load 2.26 fF, load to output under 0.001 fF;
       ``tests/test_backannotate.py`` holds the committed file to the last
       extraction within 10 % at every node and coupling (0.1 fF where both
       are smaller), with a case just inside and just past in both orders.
   * - 39
     - The area budget counted the spirals, not the drawn cells.
     - low
     - The area stretch row reads ``classf_driver.area_um2``, the drawn
       cells set the grid, and no spiral is shrunk for the row. The kit's
       KLayout deck holds no rule on the IND marker, so overlapping margins
       would pass DRC, but each cell's shield fills its marker and the
       frames would merge into loops, and closer spirals couple more
       (finding 37), so the margins do not overlap.
     - ``signoff run``: 541,350 um2 against the 0.5 mm2 stretch row.
   * - 40
     - Mohan's current-sheet expression gave 1.811 nH for the measured
       octagon against 1.658 nH to 1.661 nH (+9.2 %), and every spiral was
       sized on it. With every spiral's inductance 5 % lower, H2 of the
       schematic driver reached -23.4 dBc at ff_bcs_cold and -23.1 dBc at
       tt_bcs_cold against the -25 dBc row.
     - high
     - The spiral layer computes each spiral's DC inductance by Greenhouse's
       segment sums over its drawn centre lines, underpass and leads, and
       passes it to the subcircuit as ``lind`` with no default; the sizing's
       MIM-corner scoring and its 2f0 bound cover every spiral's inductance
       5 % low and high (nine corners of C x 0.9, 1, 1.1 and L x 0.95, 1,
       1.05), and a network that fails there is refused with the reason.
       The bound held at 3.10 with C2 = 100 fF, yet H2 reached -24.0 dBc at
       tt_bcs_cold with every spiral 5 % low, so C2 moved to 80 fF by the
       transient (-29.0 dBc there, least ratio 4.77).
     - ``tests/test_segments.py`` (a circular loop, Maxwell's coaxial loops,
       the dipole limit, the sign and its flip when mirrored, both orders,
       Grover's straight bar, garbled geometry) and
       ``test_octagon_inductance_within_five_percent``;
       ``tests/test_spiral.py`` ``test_octagon_against_the_measurement``
       (1.697 nH at 2.455 GHz, +2.2 % to +2.3 %);
       ``tests/test_network.py`` ``test_c2_150_breaks_the_bound_at_the_low_corner``;
       H2 at the four low-C corners with every spiral 5 % low and high by
       ``make spread`` (``benches/spread.py``, its scaling in
       ``tests/test_spread.py``), with its figures in the user guide's
       driver page.
   * - 41
     - ``signoff``'s LVS reduces the inductor to w, s, d, nr_r and m and
       drops every other parameter, so a netlist that copied the inductance
       from the record would simulate a spiral other than the one drawn, and
       LVS would pass it.
     - high
     - Every writer of a netlist (the generators, the spirals' own
       extraction, the AC bench's coil lines) computes ``lind`` from the w,
       s, d and nr_r on its own line through one function,
       ``spiral.line_inductance``; ``make lindcheck``
       (``python -m gorharmonic.lindcheck``) re-derives it for every inductor
       line of every written netlist and fails over 0.1 %.
     - ``tests/test_lindcheck.py`` (a line 1 % off, lines just inside and
       just past 0.1 % on both sides, a line without ``lind``, garbled and
       missing files, which must fail); ``make lindcheck`` in ``make all``
       (16 inductor lines in 10 files, the extracted driver among them).
   * - 42
     - A parameter named ``l`` on the spiral instance is kept by LVS as a
       device size and fails every spiral cell.
     - medium
     - The parameter is named ``lind``.
     - LVS of the four spiral cells in ``signoff run``.
   * - 43
     - Segment sums inside the synthesis's bisection on d made one sizing
       candidate take 159 s against 31 s.
     - high
     - The bisection ranks geometries on the current-sheet expression; only
       the four leading ones are refined to the segment-sum inductance by a
       secant step on d to 0.1 % of the target, and the sums are cached per
       snapped geometry.
     - ``benchmarks/sizing_candidates.py`` (1.87 s per candidate on one
       core, 42 candidates, against the 2 s goal, median of two runs);
       ``tests/test_spiral.py`` ``test_synthesis_against_a_brute_force_search``
       and ``test_refined_geometry_meets_the_target``.
   * - 44
     - A coupling coefficient written against the total inductance carries
       5 % to 8 % less mutual inductance, because the subcircuit's series
       inductor holds ``lind`` less the skin ladder's share.
     - low
     - k is written against the two series inductors (each ``lind`` less
       its ladder's DC inductance at the typical sheet resistance), in the
       back-annotation file, the sizing's network and the benches' K
       elements.
     - ``tests/test_coupling.py``
       ``test_ngspice_carries_the_estimated_mutual_inductance`` (four
       spiral cells placed as drawn, L1 driven at 10 MHz: M from each open
       secondary within 0.01 % of the estimate, against a 1 % bar) and
       ``test_k_written_against_lind_would_miss_by_more_than_the_bar``
       (0.930 of the estimate for L1 with L3).
   * - 45
     - An inductance passed at ``freq`` and held there reads 0.85 % to 1.23 %
       high at 2.44 GHz, and more at 5.8 GHz.
     - low
     - ``lind`` is the DC inductance, and the series inductor is ``lind``
       less the ladder's DC inductance; ``freq`` is gone from the
       subcircuit.
     - ``tests/test_spiral.py`` ``test_series_inductance_at_dc_is_the_segment_sum``
       and ``test_subcircuit_agrees_with_python`` (0.1 GHz, f0, 2f0, 3f0).
   * - 46
     - A drive file keyed to the digest of the sizing record reads as stale
       on another machine: with ``OPENBLAS_CORETYPE=Prescott`` 140 lines of
       the record differ in their last digits, so every ``tran`` and ``off``
       run and every fault trial would fail on a stale drive file.
     - high
     - The drive file keeps the digests of the committed design, choice and
       back-annotation files and the record's values that set the gate drive
       (width, length, fingers, bias, gate amplitude and wiring, the
       coupling, series, shunt and feed elements, the clamp), compared within
       a relative 1e-6. The tool's numerical packages are pinned in
       ``pyproject.toml``, and a row of ``signoff run`` holds the gate
       amplitude at tt within 2 % of the sizing's 0.4 V.
     - ``tests/test_drive.py``: ``test_record_rebuilt_with_another_blas_kernel_reads_fresh``
       (a record sized with ``OPENBLAS_CORETYPE=Prescott`` against the
       committed drive file), ``test_record_values_within_a_relative_1e6``
       (the width 1 % off and 1.1e-6 off read as stale, 0.9e-6 off as
       fresh), ``test_check_command_fails_on_a_stale_file``; the
       ``gate_drive`` row in ``signoff run``.
   * - 47
     - The EN-low output is linear feedthrough of the drive, so the larger
       EMF that the extracted gate needs erodes it first: -40.62 dBm at
       ff_bcs_hot with VDD 1.14 V at a 0.561 V EMF, against the -40 dBm row.
     - medium
     - ``make choose`` runs the ``off`` bench at ff_bcs_hot with VDD 5 % low
       and counts both EN-low rows in each pair's least margin; where the
       output lies inside its 3 dB budget the off-state clamp is built twice
       as wide (40 um in 16 fingers) and the drive closed again.
     - ``make choose`` of the change that closed the drive (0.50 V with
       300 ohm: -40.74 dBm with the 20 um clamp, -44.45 dBm with 40 um); the
       ``off`` bench at every locked corner
       in ``signoff run``; ``tests/test_choice.py``
       ``test_off_output_inside_its_budget_grows_the_clamp``.
   * - 48
     - L3 scaled by 0.95 moves the clean Z(3f0) at tt to 9.0 degrees and
       the ``c2_shift`` copy to -31.6 degrees against the 30 degree row, so
       the drain-resonance trial erodes the fault's only catch.
     - low
     - For the choice kept, ``make choose`` builds each fault caught on a
       ``net`` row in a patched copy of the tree, runs the ``net`` bench at
       tt and adds the catch's margin to the choice file; a catch within
       5 degrees or 0.01 R_load asks for a second catching entry. The
       variant is never rejected to keep a fault caught.
     - ``benches/fault_margins.py`` in ``make choose`` of the change that
       closed the drive, with L3 x 0.95 kept: ``c2_shift_3f0`` reads
       35.7 degrees against 30 (clean 3.9), ``l1_drawn_2f0`` 0.128 R_load
       against 0.05 (clean 0.020). With the spirals coupled (``make choose``
       of that change) ``c2_shift_3f0`` reads 34.1 degrees (clean 4.2),
       within 5 degrees, so ``c2_shift_plan`` catches the fault a second
       time in the element plan; ``l1_drawn_2f0`` reads 0.126 R_load. The
       faults' entries in ``signoff run``.
   * - 49
     - From the layout script: the top-level VSS is one extracted node, and
       the Metal1 ground returns of C1, CL and the VDD_PA bypass are
       unextracted and were undocumented.
     - low
     - Stated in the guide and README.
     - No run measured it.
