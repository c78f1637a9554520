Class-F driver
==============

``classf_driver`` is the whole 2.44 GHz driver: the active core ``classf_core``,
the drain-fed harmonic network of four spirals and four cap_cmim, and the
low-pass L-section to the 50 ohm output. ``generators/classf_driver.py`` writes
it with hdl21 from the sizing record, so every value below comes from
``build/sizing/classf_driver.json``, and ``make`` rebuilds the record, the core
and the driver in that order. The schematic is built and measured at every
locked corner. The layout is not built yet.

The drain is fed through L3 from VDD_PA, whose bypass is two 8 pF cap_cmim to
VSS. Block 1 (L1 with C1 to VSS) shorts the drain at 2f0. Block 2 (the L2-C2
tank in series with C3) carries f0 to the load node, and L3 with Block 1 opens
the drain at 3f0. The L-section (CL at the load node, LM to RF_OUT) takes the
50 ohm load up to R_load. Each spiral is an instance of the project's
``inductor`` subcircuit with its three terminals (the two ends and the
shield), the geometry of the record and ``freq`` at f0. Every capacitor is a
cap_cmim whose side is snapped to the kit's grid.

Ports
-----

======  =========  =======================================================
Port    Direction  Description
======  =========  =======================================================
RF_IN   input      RF drive from a 50 ohm source of 0.4995 V peak EMF
                   (-2.05 dBm available), the same at every corner
RF_OUT  output     50 ohm output, no DC
VDD_PA  supply     drain supply, 0.50 V, fed to the drain through L3
VDD     supply     1.2 V supply of the bias network
EN      input      bias enable, high to operate
VSS     ground     ground, substrate and spiral shields
======  =========  =======================================================

The drain supply and R_load are the pair that ``make choose`` picked
(``designs/classf_driver.choice.toml``). The estimate of the sizing ranked
0.40 V with 150 ohm first, 0.50 V with 300 ohm second and 0.45 V with 200 ohm
third. The short ``tran`` bench at ss_wcs_hot and at ff_wcs_cold with both
supplies 5 % high gave -8.85 dBm, -8.70 dBm and -8.99 dBm at 571 uW, 574 uW
and 578 uW, so 0.50 V with 300 ohm won on the transient.

The source EMF is set by ``gorharmonic size`` from an ngspice AC run of the
core's gate network at f0 and tt, with the main device at its width and bias,
so that the gate sees the sizing's 0.4 V amplitude. The AC run gives a gain
of 0.801 from the EMF to the gate. In the transient the gate reaches 0.380 V
to 0.390 V over the corners (``vgate_amp_v`` of the ``tran`` bench), because
the large drive moves the device's gate capacitance.

Elements
--------

The values below are those of the record that ``make sizing`` wrote on the
tree of the commit that added the driver, with the choice file of that commit.

=========  =========================  ======================================
Element    Device                     Value
=========  =========================  ======================================
core       classf_core                W = 55.4 um, 20 fingers, C_pad 25.7 fF
L1         inductor, 3 turns          3.782 nH, Q 16.3 at f0
L2         inductor, 3 turns          4.286 nH, Q 15.2
L3         inductor, 4 turns          6.768 nH, Q 13.0
LM         inductor                   8.527 nH, Q 11.4
C1         cap_cmim, 11.75 um         209.0 fF
C2         cap_cmim, 8.11 um          100.0 fF
C3         cap_cmim, 21.695 um        709.5 fF
CL         cap_cmim, 14.505 um        317.9 fF
bypass     2 cap_cmim, 72.975 um      2 x 8.0 pF
=========  =========================  ======================================

The spiral geometries (w, s, d and turns) are printed by ``gorharmonic size``
and held in the record. The bypass is not part of the sized network, which
treats the cold end of L3 as AC ground. At f0 it adds 4 ohm of capacitive
reactance in series with L3's 104 ohm, which the transient includes.

The tran bench
--------------

``benches/tran.py`` is a command bench that ``signoff`` runs once for each
corner and each mismatch sample. It copies the netlist that ``signoff`` gives
it, puts a 0 V probe in series with the drain terminal of every main-device
finger (``gorharmonic.tran.insert_probes``, which finds the fingers drawn
either way round in an extracted netlist), and runs one ngspice transient with
one thread. The EMF behind 50 ohm is read from the record, and VDD_PA scales
with the corner's VDD, so a supply rise raises both.

The run starts from the operating point, which settles every coupling and
stabiliser capacitor at its DC level, drives 300 cycles to settle, then two
analysis windows of 20 cycles, and then turns the drive off and rings down for
20 cycles. The slowest time constant of the bench is the gate feed, where
R_feed and the replica's own resistance (about 26 kohm together) charge
C_couple and C_shunt (1.25 pF), about 32 ns or 78 cycles. The replica node
alone settles in a few ns through the replica's conductance and C_bias. The
300 cycles are about four of those time constants, which is enough because the
run starts from the settled operating point and the drive moves those
capacitors only a little. The step is T/128, and the waveforms are linearized
on that grid.
The Fourier analysis runs on the last window, cut from the steady state and
not at the end of the run, because ngspice's ``.four`` reads only the last
period, which is the ring-down. The bench fails when the DC power of the two
windows differs by more than 0.1 %.

======================  =======================================================
Figure                  Definition
======================  =======================================================
``pout_dbm``            fundamental power into the 50 ohm load
``pdc_uw``              mean power from VDD_PA, VDD and EN over the window
``drain_eff_pct``       fundamental power delivered by the drain terminal over
                        its DC power (mean drain voltage times mean current)
``h2_dbc``, ``h3_dbc``  harmonic power at the load over the fundamental
``vd_peak_v``           greatest drain voltage of the whole run
``pin_uw``              real fundamental power into RF_IN
``gain_db``             ``pout`` over ``pin``
``overall_eff_pct``     ``pout`` over the DC power plus ``pin``
``pavail_dbm``          available power of the source, EMF^2 / 400 ohm
``vgate_amp_v``         fundamental amplitude at the main gate
``window_change_pct``   change of the DC power between the two windows
======================  =======================================================

The short form was compared with a 420-cycle run at tt and agrees within
0.1 % in DC power (``tests/test_driver.py``). ``make characterise`` runs a long
form (1200 cycles to settle, windows of 40 cycles, T/256) at every locked
corner outside CI and writes ``build/characterise/table.txt``.

Results on the schematic
------------------------

The table comes from ``signoff sim signoff/classf_driver.toml tran --samples
10`` on the tree of the commit that added the driver. Each short run took
about 10 s of one core, and the 23 runs of one ``signoff run`` about 4 CPU
minutes.

=============  =======  ======  =====  =====  =====  =====  =====  =====  =====
Corner         Pout     P_DC    eta_D  H2     H3     V_D    P_in   Gain   V_g
               (dBm)    (uW)    (%)    (dBc)  (dBc)  (V)    (uW)   (dB)   (V)
=============  =======  ======  =====  =====  =====  =====  =====  =====  =====
tt             -6.97    515     61.1   -46.0  -67.4  0.927  96.9   3.16   0.387
tt_cold        -6.24    537     62.7   -48.0  -65.6  0.956  96.2   3.93   0.386
tt_hot         -7.80    489     57.7   -44.3  -67.4  0.897  97.1   2.33   0.388
tt_wcs_hot     -8.60    502     53.7   -40.6  -59.9  0.874  98.1   1.48   0.387
tt_bcs_cold    -6.05    567     56.0   -34.6  -52.4  0.975  94.1   4.21   0.386
ss_wcs_hot     -8.70    494     53.4   -40.5  -58.8  0.874  97.2   1.43   0.389
ss_wcs_cold    -6.56    533     64.5   -44.3  -67.9  0.953  97.8   3.53   0.386
ff_bcs_cold    -5.84    587     56.8   -35.0  -52.6  0.977  94.6   4.40   0.385
ff_bcs_hot     -7.05    524     55.1   -37.0  -56.6  0.915  95.3   3.16   0.386
ss_bcs_hot     -8.62    494     53.0   -33.7  -55.4  0.871  87.4   1.97   0.390
ff_wcs_cold    -5.49    521     70.5   -46.5  -66.9  0.986  110.0  4.09   0.380
sf             -6.99    512     61.1   -45.9  -67.1  0.928  96.6   3.16   0.387
fs             -6.86    523     61.6   -46.1  -67.9  0.928  97.4   3.25   0.386
=============  =======  ======  =====  =====  =====  =====  =====  =====  =====

Over 10 mismatch samples at tt the output power runs from -7.08 dBm to
-6.65 dBm and the DC power from 507 uW to 539 uW. Every binding row of the
specification is met on the schematic. The worst margins are the output power
at ss_wcs_hot (3.3 dB over -12 dBm), the drain efficiency at ss_bcs_hot
(8.0 points over 45 %) and the DC power at ff_bcs_cold (163 uW under
750 uW). The gain row, a stretch row, reads 1.4 dB to 4.4 dB against 10 dB,
because the gate shunt stabiliser takes most of the input power.

The sizing's estimate against the transient
--------------------------------------------

The estimate that ranks the pairs was compared with the ``tran`` bench at both
ends of the candidate list, at the corners where each part of it is used
(``tests/test_driver.py``). At 0.35 V with 150 ohm the output estimate is
1.56 dB high at ss_wcs_hot and the DC estimate 20.7 % high at ff_wcs_cold with
the supplies 5 % high. At 0.60 V with 500 ohm they are 1.37 dB and 22.0 %
high. Both miss the 1.5 dB and 10 % that the plan asks of them and stand in
``signoff/pending``. The DC estimate is pessimistic here, so the cap that it
sets holds the width below what the 710 uW budget would allow. The chosen
pair's transient DC power peaks at 587 uW (ff_bcs_cold), 163 uW under the
750 uW row.

Open items
----------

The layout of the whole driver and its extraction are not built, so every
row stands in ``signoff/pending`` with its schematic figure. The drain,
net and stability benches, the off-state clamp and the sizing of the gate
stabiliser for the width come next, with the two network faults.
