Class-F driver
==============

``classf_driver`` is the whole 2.44 GHz driver: the active core ``classf_core``,
the drain-fed harmonic network of four spirals and four cap_cmim, and the
low-pass L-section to the 50 ohm output. ``generators/classf_driver.py`` writes
it with hdl21 from the sizing record, so every value below comes from
``build/sizing/classf_driver.json``, and ``make`` rebuilds the record, the core
and the driver in that order. The driver is drawn whole by
``layout/classf_driver.py`` from the same record, extracted by the project's
own extraction and measured after extraction at every locked corner (see
Layout and extraction below); the schematic tables are kept for comparison.

The drain is fed through L3 from VDD_PA, whose bypass is two 8 pF cap_cmim to
VSS. Block 1 (L1 with C1 to VSS) shorts the drain at 2f0. Block 2 (the L2-C2
tank in series with C3) carries f0 to the load node, and L3 with Block 1 opens
the drain at 3f0. The L-section (CL at the load node, LM to RF_OUT) takes the
50 ohm load up to R_load. Each spiral is an instance of the project's
``inductor`` subcircuit with its three terminals (the two ends and the
shield), the geometry of the record and the ``lind`` that the spiral layer
computes from that geometry (see the spiral page). Every capacitor is a
cap_cmim whose side is snapped to the kit's grid.

Ports
-----

======  =========  =======================================================
Port    Direction  Description
======  =========  =======================================================
RF_IN   input      RF drive from a 50 ohm source of 0.5623 V peak EMF
                   (-1.02 dBm available), the same at every corner
RF_OUT  output     50 ohm output, no DC
VDD_PA  supply     drain supply, 0.50 V, fed to the drain through L3
VDD     supply     1.2 V supply of the bias network
EN      input      bias enable, high to operate
VSS     ground     ground, substrate and spiral shields
======  =========  =======================================================

The drain supply and R_load are the pair that ``make choose`` picked
(``designs/classf_driver.choice.toml``), judged on each leading pair's own
layout and extraction with its drive closed (see Drive and choice on the
extracted block below).

The block needs 0.5623 V peak behind 50 ohm at RF_IN (-1.02 dBm
available), which ``make drive`` closes on the extracted driver so that the
main gate swings by the sizing's 0.4 V at tt. The drive file
``designs/classf_driver.drive.toml`` holds it, and the ``tran`` and ``off``
benches read it at every corner and sample.

Elements
--------

The values below are those of the record that ``make sizing`` wrote in the
change that closed the drive, with that change's choice file (0.50 V,
300 ohm, L3 x 0.95, gate shunt 1.8 kohm, clamp 40 um). L is the spiral's DC
inductance, its ``lind``.

=========  =========================  ======================================
Element    Device                     Value
=========  =========================  ======================================
core       classf_core                W = 55.4 um, 20 fingers, C_pad 47.6 fF
L1         inductor, 3 turns          3.367 nH, Q 14.0 at f0
L2         inductor, 4 turns          5.161 nH, Q 14.1
L3         inductor, 4 turns          5.534 nH, Q 13.4
LM         inductor, 6 turns          9.108 nH, Q 10.4
C1         cap_cmim, 12.845 um        249.5 fF
C2         cap_cmim, 7.25 um          80.0 fF
C3         cap_cmim, 20.24 um         617.7 fF
CL         cap_cmim, 12.94 um         253.2 fF
bypass     2 cap_cmim, 72.975 um      2 x 8.0 pF
=========  =========================  ======================================

L3 is 0.95 times the 5.829 nH that the solve gives with C_pad held, which
moves the drain's f0 resonance toward the high-C corner (see Drive and choice
on the extracted block). In the change that brought the back-annotation the
record held L3 at 5.829 nH (Q 13.1), C3 at 618.3 fF and CL at 253.0 fF, with
the 1.5 kohm shunt and the 20 um clamp.

Before the back-annotation (C_ds 300 fF, 40 fF of drain wiring, shunt
1.2 kohm) the record held W = 56.2 um, C_pad 36.5 fF, L1 3.814 nH (Q 15.2),
L2 5.270 nH (13.7), L3 6.771 nH (5 turns, 12.1), LM 8.744 nH (10.3),
C1 210.6 fF, C3 599.6 fF and CL 319.7 fF, and the layout, the node table
and the rows after extraction below were first measured on that record.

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
one thread. The EMF behind 50 ohm is read from the drive file, and VDD_PA
scales with the corner's VDD, so a supply rise raises both. The bench stops
when the drive file is missing or was closed on other inputs. ``--emf``
replaces the drive file's EMF for a single run.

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
``vgate_amp_v``         fundamental amplitude at the main gate, the mean over
                        the fingers' gate terminals
``emf_v``               peak EMF of the source
``window_change_pct``   change of the DC power between the two windows
======================  =======================================================

The short form was compared with a 420-cycle run at tt and agrees within
0.1 % in DC power (``tests/test_driver.py``). ``make characterise`` runs a long
form (1200 cycles to settle, windows of 40 cycles, T/256) at every locked
corner outside CI and writes ``build/characterise/table.txt``.

Results on the schematic
------------------------

The table comes from the ``tran`` bench of ``signoff run
signoff/classf_driver.toml`` in the change that brought the segment-sum
inductance (C2 = 80 fF). Each short run takes about 10 s of one core, and
the 23 runs of one ``signoff run`` about 4 CPU minutes.

=============  =======  ======  =====  =====  =====  =====  =====  =====  =====
Corner         Pout     P_DC    eta_D  H2     H3     V_D    P_in   Gain   V_g
               (dBm)    (uW)    (%)    (dBc)  (dBc)  (V)    (uW)   (dB)   (V)
=============  =======  ======  =====  =====  =====  =====  =====  =====  =====
tt             -7.17    518     60.7   -48.1  -67.8  0.932  104.7  2.63   0.385
tt_cold        -6.38    541     62.3   -50.3  -66.0  0.963  104.0  3.45   0.385
tt_hot         -8.04    491     57.2   -46.3  -67.6  0.898  104.9  1.75   0.386
tt_wcs_hot     -8.92    506     52.9   -42.4  -60.6  0.869  105.8  0.84   0.386
tt_bcs_cold    -6.16    568     56.0   -39.2  -54.1  0.980  101.5  3.77   0.385
ss_wcs_hot     -9.00    499     52.6   -42.2  -59.6  0.869  104.9  0.79   0.388
ss_wcs_cold    -6.74    541     63.8   -46.5  -68.5  0.948  105.5  3.02   0.385
ff_bcs_cold    -5.96    587     56.8   -39.6  -54.3  0.982  102.2  3.95   0.383
ff_bcs_hot     -7.24    521     55.2   -41.1  -58.5  0.918  103.0  2.63   0.385
ss_bcs_hot     -8.93    496     52.3   -36.1  -56.1  0.865  95.0   1.29   0.388
ff_wcs_cold    -5.60    522     70.5   -48.7  -68.8  0.986  118.3  3.67   0.379
sf             -7.18    516     60.7   -48.0  -67.6  0.933  104.3  2.63   0.386
fs             -7.06    527     61.2   -48.3  -68.3  0.933  105.3  2.72   0.385
=============  =======  ======  =====  =====  =====  =====  =====  =====  =====

Over 10 mismatch samples at tt the output power runs from -7.29 dBm to
-6.85 dBm and the DC power from 510 uW to 543 uW. Every binding row of the
specification is met on the schematic. The worst margins are the output power
at ss_wcs_hot (3.0 dB over -12 dBm), the drain efficiency at ss_bcs_hot
(7.3 points over 45 %) and the DC power at ff_bcs_cold (163 uW under
750 uW). The gain row, a stretch row, reads 0.8 dB to 4.0 dB against 10 dB,
because the gate shunt stabiliser takes most of the input power.

Before the segment sums, with the current-sheet inductance and C2 = 100 fF,
the same bench gave the table below (``signoff run`` on the tree of the commit
that added the off-state clamp and the stabiliser's sizing). The new network
costs 0.25 dB of output power at ss_wcs_hot and 0.3 points of drain
efficiency at ss_bcs_hot, and gains 2.5 dB of H2 there.

=============  =======  ======  =====  =====  =====  =====  =====  =====  =====
Corner         Pout     P_DC    eta_D  H2     H3     V_D    P_in   Gain   V_g
               (dBm)    (uW)    (%)    (dBc)  (dBc)  (V)    (uW)   (dB)   (V)
=============  =======  ======  =====  =====  =====  =====  =====  =====  =====
tt             -7.01    512     60.9   -45.9  -67.4  0.926  104.1  2.81   0.385
tt_cold        -6.27    534     62.5   -47.9  -65.6  0.954  103.5  3.58   0.385
tt_hot         -7.85    485     57.4   -44.2  -67.1  0.895  104.2  1.96   0.386
tt_wcs_hot     -8.66    498     53.4   -40.6  -59.6  0.872  105.4  1.11   0.386
tt_bcs_cold    -6.10    563     55.8   -34.5  -52.5  0.974  101.0  3.85   0.385
ss_wcs_hot     -8.75    491     53.1   -40.5  -58.6  0.873  104.4  1.06   0.388
ss_wcs_cold    -6.59    531     64.3   -44.3  -67.8  0.951  105.3  3.18   0.385
ff_bcs_cold    -5.90    583     56.6   -34.9  -52.6  0.975  101.6  4.03   0.383
ff_bcs_hot     -7.13    518     54.8   -36.8  -56.7  0.913  102.3  2.77   0.385
ss_bcs_hot     -8.69    489     52.6   -33.6  -55.3  0.868  94.5   1.55   0.388
ff_wcs_cold    -5.51    519     70.3   -46.5  -67.2  0.985  117.4  3.79   0.380
sf             -7.03    509     60.9   -45.8  -67.1  0.927  103.8  2.81   0.386
fs             -6.90    520     61.4   -46.1  -67.9  0.926  104.6  2.90   0.385
=============  =======  ======  =====  =====  =====  =====  =====  =====  =====

Over 10 mismatch samples at tt that design gave -7.13 dBm to -6.69 dBm and
503 uW to 536 uW.

The spirals' inductance and its spread
--------------------------------------

The spiral layer now computes each spiral's inductance by Greenhouse's
segment sums over its drawn turns, underpass and leads (see the spiral page),
where it used Mohan's current-sheet expression, which read the measured
octagon 9 % high. The sizing then draws other spirals for the same network,
and its 2f0 bound covers every spiral's inductance 5 % low and high.

=====  ============================================  ============================================
Coil   Current sheet, C2 = 100 fF (before)            Segment sums, C2 = 80 fF (now)
=====  ============================================  ============================================
L1     w 13.5, d 201.35, 3 turns, 3.782 nH, Q 16.3   w 13.0, d 211.74, 3 turns, 3.814 nH, Q 15.2
L2     w 11.5, d 220.41, 3 turns, 4.286 nH, Q 15.2   w 9.5, d 168.98, 4 turns, 5.270 nH, Q 13.7
L3     w 7.5, d 197.22, 4 turns, 6.768 nH, Q 13.0    w 7.0, d 141.00, 5 turns, 6.771 nH, Q 12.1
LM     w 5.5, d 119.42, 6 turns, 8.527 nH, Q 11.4    w 5.0, d 127.05, 6 turns, 8.744 nH, Q 10.3
=====  ============================================  ============================================

w and d in um, L the inductance that each model gives the drawn spiral (the
current sheet before, the segment sums' DC inductance now), Q at f0 and
27 C; the spirals take 0.289 mm2 before and 0.251 mm2 now (``gorharmonic
size`` on the old tree with its choice file, and ``make`` of the change that
brought the segment-sum inductance).
The segment sums read the old spirals 4.2 % (LM) to 5.5 % (L2) below the
current sheet, so the old network was built of spirals about 5 % below the
inductance it was tuned for; the new spirals are drawn larger for the same
inductance, and Q falls by 0.9 to 1.5 (L2 also grows, because C2 fell).

``make spread`` (``benches/spread.py``, outside CI) copies the driver's
netlist with every spiral's ``lind`` scaled and runs the short ``tran`` at the
four low-C corners. With C2 = 100 fF the bound held (least ratio 3.10, at
C x 0.9 with every L x 0.95), but H2 missed the -25 dBc row with every
spiral 5 % low. C2 was then tried at 90 fF and 80 fF with the record's pair,
and 0.45 V with 250 ohm at C2 = 100 fF, each by the same bench; C2 = 80 fF
holds with 4 dB to spare, and the output power moves by less than 0.1 dB:

=============  ==========  ==========  ==========  ==========  ==========
H2 (dBc)       C2 100 fF   C2 90 fF    C2 80 fF    C2 80 fF    C2 80 fF
               L x 0.95    L x 0.95    L x 0.95    L x 1       L x 1.05
=============  ==========  ==========  ==========  ==========  ==========
tt_bcs_cold    -24.0       -25.7       -29.0       -39.2       -50.8
ss_bcs_hot     -26.7       -27.6       -29.6       -36.1       -42.0
ff_bcs_cold    -24.4       -26.1       -29.4       -39.6       -51.1
ff_bcs_hot     -27.9       -29.3       -32.0       -41.1       -50.1
=============  ==========  ==========  ==========  ==========  ==========

0.45 V with 250 ohm at C2 = 100 fF gave -24.8 dBc at tt_bcs_cold with every
L 5 % low, so a lower R_load alone does not hold the row. With C2 = 80 fF and
every L 5 % low the drain efficiency falls to 48.6 % at ss_bcs_hot (52.3 %
as modelled) and the output power to -9.06 dBm there; with every L 5 % high
the rows improve. The bench's runs are ``build/spread/table.txt`` of
``make spread`` in the change that brought the segment-sum inductance, on
the record of that change, before the back-annotation.

The network at the plane
------------------------

The ``net`` bench takes the main device's fingers out of a copy of the
netlist and puts the corner's own C_dev from the record and a 1 A AC source
in their place, so it reads the impedance that the drain's current generator
sees at f0, 2f0 and 3f0. The ``tran`` bench, run with ``--drain`` in
``signoff run``, also takes C_dev out of the probed drain current,
i_gen = i_d - C_dev dv/dt, so it reads V_n / I_gen,n and draws the drain
voltage and the generator current over the last cycle (``drain.png`` in its
run folder). That was a bench of its own (``drain``) running the same
transient again, until the layout made each transient slower. At tt the two
agree within 4 % and 1 degree (``tests/test_driver.py``). The table comes
from the ``net`` bench and the ``tran`` bench's drain figures in ``signoff
run signoff/classf_driver.toml`` of the change that brought the segment-sum
inductance (C2 = 80 fF), on the schematic; the figures after extraction are
in the layout section.

=====================  =================  =================  ==============
At tt                  net                drain              Row
=====================  =================  =================  ==============
Z(f0)                  236.0 ohm, 8.8 d   236.1 ohm, 8.7 d   phase < 10 d
Z(2f0)                 5.73 ohm           5.74 ohm           < 0.05 R_load
Z(3f0)                 456 ohm, 62.0 d    472 ohm, 61.1 d    phase < 30 d
=====================  =================  =================  ==============

The rows hold at tt only, with the reason written beside them in
``signoff/classf_driver.toml``. The 3f0 phase row misses on the schematic,
because the sizing budgets 40 fF of drain wiring for the layout and the
schematic has none. The sizing's own AC run, with that 40 fF in place, reads
238.9 ohm at 0.50 degrees, 5.70 ohm and 969 ohm at 5.6 degrees (before the
segment sums, a copy of the bench with the 40 fF added read 1010 ohm at
6.1 degrees, as the sizing then did). The miss stands in ``signoff/pending``
until the extracted driver carries the wiring.

Stability
---------

The ``stability`` bench reads the S-parameters from RF_IN to RF_OUT from
0.1 GHz to 20 GHz with ngspice's ``sp`` analysis, with the gate forced
through the replica node from 0.45 V to 0.85 V in 0.05 V steps, VDD_PA and
VDD 5 % low and high, both fed through 1 nH and 0.5 ohm, at every locked
corner and sample. It prints the least mu, K and abs(Delta) at the point
where mu dips least inside the sweep, the least K, and the greatest
abs(Delta). On the schematic (``signoff sim signoff/classf_driver.toml
stability``, and the same bench in ``signoff run`` of the change that
brought the segment-sum inductance) the least mu is 1.00019 at tt_bcs_cold
and ff_bcs_cold, at 0.1 GHz where both ports reflect nearly fully, the least
in-band dip is 1.045 at 3.68 GHz (tt_bcs_cold and ff_bcs_cold), K where mu
dips is at least 1.80 (ff_wcs_cold, 3.40 GHz), the least K anywhere is 1.12
(ff_bcs_cold, 2.15 GHz) and abs(Delta) stays at or below 0.9956. Each run
takes about 1 s.

``make choose`` sizes the gate shunt for the chosen pair's width. It tries
shunt resistances from 0.8 kohm to 3.3 kohm with C_shunt at 0.25 pF, runs the
``stability`` bench at every locked corner for each, and keeps the largest
that holds mu of at least 1, K of at least 1.05 where mu dips least and
abs(Delta) of at most 1, because a larger shunt takes less of the input power.
On the default design 1.2 kohm holds (K 1.80 at the dip, ff_wcs_cold) and
1.5 kohm fails (mu 0.985 at ff_bcs_cold, 2.12 GHz), in ``make choose`` of the
change that brought the segment-sum inductance. The choice file holds the
shunt and every value tried, ``gorharmonic size`` writes the shunt into the
record with its worst mu and K and where they occur, and sets the source EMF
with it in place.

Off state
---------

The ``off`` bench runs the same transient with EN low and the record's EMF at
RF_IN. The core's clamp holds the gate, which swings by at most 0.076 V. On
the schematic (the ``off`` bench of ``signoff run``) the DC power is at most
0.081 uW (ff_bcs_hot, row 1 uW) and RF_OUT at most -43.0 dBm (ff_wcs_cold,
row -40 dBm).

Layout and extraction
---------------------

``make layout`` runs ``layout/classf_driver.py`` under KLayout. It reads the
sizing record, the element plan that the generator writes
(``build/classf_driver/elements.json``) and the drawn cells
(``classf_core.gds`` and the four spiral cells), so the layout and the netlist
take every value from the same files, and it stops when the plan's spirals
differ from the record's. The four spiral cells sit in a 2 x 2 grid around a
vertical routing channel 120 um wide, L1 and L3 on the left, L2 and LM on the
right, each placed by its own drawn extent, so a changed record or a fault
that makes a cell larger moves the others. Each cell is turned so that its
leads face the channel. The orientation of every cell is a parameter
(``-rd orient=L1=m135,L2=r270,L3=m135,LM=r270``, KLayout's rotation and
mirror codes), because the coupling between spirals is set by mirroring
them (see "Coupling between the spirals" below). The script also writes
``build/gds/classf_driver.png``.

==============  ===========================================================
Part            Place
==============  ===========================================================
L1, L2          top row, drain leads face to face across the channel
drain junction  in the channel between those leads; L1's and L2's stubs on
                TopMetal1 (6 um), the core's C_pad tab entered from below
core            just above the junction, left of the channel's centre
C2              between L2's two leads, top plate up to the drain stub
C3, CL          beside L2's tank lead and LM's load lead; the load wire
                (TopMetal2, 6 um) runs down the channel's right side
C1              at L1's block1 lead, on the channel's left edge, 65 um
                below the drain stub
L3              bottom left; its drain lead feeds the junction on a 3 um
                TopMetal2 wire of 357 um, its supply lead the two bypass
                capacitors at the channel's foot, which carry the VDD_PA
                label
LM              bottom right; RF_OUT runs down the channel to the block's
                lower edge and is labelled there on TopMetal2
ground          every MIM plate on VSS goes to the nearest shield frame, the
                frames of each column are bridged across the row gap and the
                two columns joined above the channel, with a substrate tie
ports           RF_IN, VDD, EN and VSS labelled on the top cell's metal over
                the core's own pins
==============  ===========================================================

The two spirals that carry the 2f0 short and the 3f0 tank therefore meet the
device within about 60 um, and only L3's branch, which is the supply feed,
sees a long wire. The drain and block1 wires never run side by side. No RF
wire runs over a shield, apart from the leads' last 3 um across each cell's
frame. The block was 807.9 um by 670.1 um, 541,347 um2, on the record before
the back-annotation, and is 527,819 um2 after it, against the 0.5 mm2
stretch row (``classf_driver.area_um2`` in ``signoff run``). The kit's
KLayout deck holds no rule on the IND marker, so the marker margins of
neighbouring cells could overlap by up to 60 um and pass DRC, but each cell's
shield fills its marker and the frames would merge into loops, and nearer
spirals couple more, so the margins are kept apart and the row stays unmet.
The kit's DRC deck (not the density rules, because the block is not a
finished tile) and LVS pass in ``signoff run``, the kit's KLayout deck
extracting the four inductors. ``make shield`` finds the four shields in the
driver too.

Coupling between the spirals
----------------------------

The spirals sit a row gap of 12 um and a channel of 120 um apart, so each
couples to the others. ``make extract`` estimates M and k for every pair from
the segment sums over the drawn layout (see the spiral page, "Coupling between
spirals"), ``make backannotate`` writes k into the ``[spirals]`` table of the
back-annotation file, and from there the couplings enter the sizing's
network and every bench that runs the driver.

Each column allows two orientations that keep the leads facing the channel,
one the mirror image of the other, and mirroring a cell reverses the sense of
its current against its neighbours. Swapping a spiral's two leads instead
gives the same two senses with the same lead positions, so the floorplan
keeps the element plan's lead assignment (the network's first node on LA)
and chooses the mirroring. ``benches/floorplan.py`` lays the driver out in
all 16 orientations, estimates the couplings of each and runs the ``net``
bench at tt on the schematic with the back-annotated capacitance and those
couplings, with nothing re-sized. It keeps the orientation that moves Z(f0),
Z(2f0) and Z(3f0) least (the largest of the three distances, R_load the
floor), and a tie within 0.001 keeps the drawn one. Mirroring every cell leaves every k
as it was, so the 16 orientations give eight sign patterns. On the sizing
before the couplings (``make floorplan`` of this change, run before the
sizing took the couplings in),
the uncoupled network reads Z(f0) = 230.6 ohm at 7.9 degrees, Z(2f0) at
0.018 R_load in magnitude and Z(3f0) = 795.6 ohm at 8.6 degrees:

==================================  =======  =======  =======  =======  ===========  ===========  =====
Orientation                         L1, L2   L1, L3   L2, LM   L3, LM   Z(f0)        Z(3f0)       Moved
                                                                        (ohm, deg)   (ohm, deg)
==================================  =======  =======  =======  =======  ===========  ===========  =====
L1=m135,L2=r270,L3=m135,LM=r270     +0.0026  -0.0198  -0.0123  +0.0036  231, 4.5     733, 20.4    0.087
L1=m135,L2=r270,L3=m135,LM=m45      +0.0026  -0.0198  +0.0123  -0.0036  234, 6.4     733, 20.4    0.087
L1=m135,L2=r270,L3=r90,LM=r270      +0.0026  +0.0198  -0.0123  -0.0036  222, 10.5    827, -8.2    0.110
L1=m135,L2=r270,L3=r90,LM=m45       +0.0026  +0.0198  +0.0123  +0.0036  233, 9.9     826, -8.2    0.109
L1=m135,L2=m45,L3=m135,LM=r270      -0.0026  -0.0198  +0.0123  +0.0036  236, 5.3     697, 25.3    0.129
L1=m135,L2=m45,L3=m135,LM=m45       -0.0026  -0.0198  -0.0123  -0.0036  227, 5.5     698, 25.3    0.128
L1=m135,L2=m45,L3=r90,LM=r270       -0.0026  +0.0198  +0.0123  -0.0036  230, 11.6    824, -5.5    0.092
L1=m135,L2=m45,L3=r90,LM=m45        -0.0026  +0.0198  -0.0123  +0.0036  230, 9.0     825, -5.6    0.092
==================================  =======  =======  =======  =======  ===========  ===========  =====

The first row is the drawn orientation, and its mirror twin
(L1=r90,L2=m45,L3=r90,LM=m45) reads the same. The sixth row has no cell
mirrored against another, as the plan's first estimate had. L1 with LM and L2 with L3, which the table leaves out, follow the same
pattern at +-0.0020 and +-0.0024. L1 with L3 sets Z(3f0): at -0.0198 it
turns the phase by about +12 degrees and at +0.0198 by about -14 degrees,
and the other pairs add at most 5 degrees. The drawn orientation ties for
the least movement with its mirror twin and with LM alone mirrored, whose
couplings are small, so the layout keeps it, and ``make floorplan`` on the
sizing that took the couplings in keeps it again (0.088, against 0.094 to
0.130 for the patterns that turn L1 with L3 or L1 with L2). The spacing
stays at what the routing needs (the 12 um row gap and the 120 um channel),
because no sign pattern cancels L1 with L3, and the sizing re-solves L3 and
C_pad with the couplings in place (see "Rows with the couplings").

``make extract`` runs the project's own extraction,
``python -m gorharmonic.driver_extraction``. Neither extractor on the machine
takes the spiral cells whole, so it works on copies. ``layout/extraction_copy.py``
writes the core alone, flat, and the top level without the core and without
the spirals' own metal, with each lead end labelled apart; the shields and
the lead ends stay. Magic 8.3 extracts the core's resistance network
(``extresist``) and, in a second run, its capacitance, which goes to each
net's main node; metal that reaches no device keeps only the series coupling
through it. Magic also gives the top level's capacitance to VSS and between
nets, with every spiral's shield in place. Its resistance extraction stopped
with a crash on the top level, so the top wiring's resistance is the
project's own: each TopMetal1, TopMetal2 and Metal5 box of the top cell runs
along its longer side with a node wherever another box, a via array or a
terminal meets it, at the sheet resistance of the kit's process description
(0.011, 0.018 and 0.088 ohm per square), and each via array is one resistor
of a via's resistance (1.1 ohm for TopVia2, 2.2 ohm for TopVia1) over its
count. The top level's VSS is one node. The Metal1 shield frames, their
bridges and the strip to the core's VSS pin carry the ground returns of C1,
CL and the VDD_PA bypass, and their resistance is not extracted. The spirals
are the extracted spiral cells, the kit's inductor with Magic's capacitance
to the shield, and the MIMs are written from the drawn cells. The plan's
first choice, klayout-pex, is not used, because its probe stopped on the
spiral cells in the same way and Magic is already on the machine. The
extraction fails on a missing layout, a garbled line of Magic's netlists, a
wire that shorts two nets or reaches no terminal, a MIM that the plan lacks,
and an inductor count other than the layout's
(``tests/test_driver_extraction.py``, which also holds a 400 um wire against
its hand-calculated resistance and a lone TopMetal2 wire's capacitance
against Sakurai and Tamaru's closed form).

``make extract`` prints the node table. The figures below are those of the
record sized on the design file's wiring estimate, which is the sizing column
(pass 0 of the back-annotation loop below).

==========  ============  ==========
Node        To VSS (fF)   Sizing
==========  ============  ==========
drain       61.7          40
block1      5.7           0
tank        13.0          0
load        37.8          0
output      14.4          0
gate        9.4           not held
==========  ============  ==========

==============  ==============  ==========
Pair            Between (fF)    Sizing
==============  ==============  ==========
drain-block1    under 0.001     0
drain-tank      0.74            0
tank-load       1.72            0
load-output     under 0.001     0
==============  ==============  ==========

The drain reads 52.0 fF of top wiring and 9.7 fF inside the core. The load
node's 37.8 fF is mostly the 300 um load wire and C3's bottom plate. These
wiring figures, with the spiral cells' own capacitance to the shield beyond
the model's end capacitance, are what the back-annotation will feed to the
sizing.

The benches run a reduced netlist (``build/extracted/classf_driver/
classf_driver.spice``), the full one stays beside it as
``classf_driver.full.spice``. The reduction takes every coupling under
0.1 fF to ground at both ends and shorts no resistor. At tt the short ``tran``
bench gave the same figures on both within 0.01 dB of output power,
0.02 points of drain efficiency, 0.02 dB of H2 and H3 and 0.1 % of DC power.
One short run at tt takes 38.2 s on the reduced netlist, 62.1 s on the full
one and 12.2 s on the schematic (wall time of one process with one ngspice
thread, median of two runs for the first and the last), so the reduced run
is 3.1 times the schematic's. Shorting the resistors under 1 ohm moved the
output by 0.18 dB and the DC power by 2 %, and under 5 ohm by 0.22 dB and
2.6 %, because the core's source bus is a chain of small resistors whose sum
matters, so the main device's fingers stay apart.

Results after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

The table comes from the ``tran`` bench of ``signoff run
signoff/classf_driver.toml`` on the extracted driver of the record sized on
the design file's wiring estimate, in the change that brought the layout.

=============  =======  ======  =====  =====  =====  =====  =====  =====  =====
Corner         Pout     P_DC    eta_D  H2     H3     V_D    P_in   Gain   V_g
               (dBm)    (uW)    (%)    (dBc)  (dBc)  (V)    (uW)   (dB)   (V)
=============  =======  ======  =====  =====  =====  =====  =====  =====  =====
tt             -9.00    477     45.5   -46.5  -68.7  0.837  118.7  0.26   0.347
tt_cold        -7.98    487     50.8   -49.3  -71.6  0.867  120.4  1.21   0.344
tt_hot         -10.12   456     40.1   -44.6  -66.4  0.803  116.7  -0.79  0.350
tt_wcs_hot     -11.53   474     32.2   -39.9  -59.3  0.767  113.5  -2.08  0.354
tt_bcs_cold    -7.23    467     56.7   -50.0  -69.5  0.889  120.0  1.98   0.342
ss_wcs_hot     -11.67   464     31.9   -39.7  -58.9  0.765  112.6  -2.18  0.355
ss_wcs_cold    -8.83    513     43.7   -43.2  -64.1  0.841  117.9  0.45   0.348
ff_bcs_cold    -7.02    481     57.8   -50.2  -75.0  0.890  121.3  2.14   0.341
ff_bcs_hot     -8.60    452     49.2   -49.4  -66.9  0.842  119.0  0.64   0.345
ss_bcs_hot     -10.83   430     40.7   -41.7  -57.4  0.785  108.4  -1.19  0.350
ff_wcs_cold    -7.53    533     46.8   -44.5  -66.2  0.879  130.7  1.31   0.341
sf             -9.02    474     45.5   -46.4  -68.4  0.837  118.3  0.25   0.347
fs             -8.86    486     46.1   -46.6  -69.4  0.839  119.4  0.37   0.346
=============  =======  ======  =====  =====  =====  =====  =====  =====  =====

Over 10 mismatch samples at tt the output power runs from -9.48 dBm to
-8.63 dBm and the DC power from 448 uW to 502 uW. Output power (0.33 dB over
-12 dBm at ss_wcs_hot), DC power, H2, H3, the peak drain voltage, both
mismatch rows and the off state (at most 0.073 uW and -41.9 dBm, ff_bcs_hot)
are met after extraction, and so are the stability rows (``stability``
bench): mu at least 1.00026 (tt_bcs_cold and ff_bcs_cold, at 0.1 GHz, where
both ports reflect nearly fully), K at the mu dip at least 6.17 (ff_bcs_hot,
3.58 GHz) and abs(Delta) at most 0.9954 (ff_bcs_cold). The drain efficiency misses at nine corners, down
to 31.9 % at ss_wcs_hot against 45 %, and the network's own rows at tt miss
too: at the current-generator plane the f0 load reads 204 ohm at -22.8
degrees and Z(3f0) 444 ohm at -62.3 degrees (``net`` bench), where the
schematic gave 236 ohm at 8.8 degrees and 456 ohm at 62.0 degrees. The
extracted drain and load capacitance that the sizing does not hold turns
both terminations. The core's extracted resistance matters too: shorting
its resistors under 5 ohm gives back 0.22 dB and 1.2 points at tt. The design is not weakened to
hide it. The rows stand in ``signoff/pending`` with these figures until the
sizing reads the back-annotation. The 2f0 short that the generator sees,
a stretch row, reads 5.3 ohm to 16.6 ohm (ss_wcs_hot) against 15 ohm.

Results after back-annotation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make backannotate`` writes the node table, with each spiral's extracted
capacitance to its shield less the model's end capacitance, into
``designs/classf_driver.wiring.toml`` (see the sizing page), and the sizing
reads it. The loop of sizing, layout, extraction and back-annotation was run
until no value moved by more than 10 %. Pass 0 is the extraction of the
record sized on the design file's estimate, and each later pass the
extraction of the record sized on the pass before it.

==============  ========  ========  ========
Value (fF)      Pass 0    Pass 1    Pass 2
==============  ========  ========  ========
drain           76.93     76.91     76.91
block1          11.96     11.90     11.90
tank            18.00     18.53     18.53
load            40.77     41.13     41.14
output          17.40     18.88     18.89
gate            9.36      9.35      9.35
drain-tank      0.743     0.743     0.743
tank-load       1.724     2.258     2.260
==============  ========  ========  ========

Drain to block1 and load to output stayed under 0.001 fF. Tank to load moved
by 31 % from pass 0 to pass 1, because C3 grew, and by 0.1 % after, so the
committed file is pass 1. ``make choose`` ran on each new file and kept
0.50 V with 300 ohm (-9.37 dBm and 581 uW in its transient, on the schematic
with the back-annotated capacitance added), while the gate shunt rose from
1.2 kohm to 1.5 kohm. The source EMF, set with the gate's 9.35 fF in place,
is 0.498 V (gain 0.803). The block is now 527,819 um2.

The table comes from the ``tran`` bench of ``signoff run
signoff/classf_driver.toml`` on the extracted driver of the back-annotated
record, in the change that brought the back-annotation.

=============  =======  ======  =====  =====  =====  =====  =====  =====  =====
Corner         Pout     P_DC    eta_D  H2     H3     V_D    P_in   Gain   V_g
               (dBm)    (uW)    (%)    (dBc)  (dBc)  (V)    (uW)   (dB)   (V)
=============  =======  ======  =====  =====  =====  =====  =====  =====  =====
tt             -8.70    463     52.4   -47.8  -70.4  0.852  102.3  1.20   0.355
tt_cold        -7.78    478     56.1   -49.8  -72.9  0.879  102.6  2.11   0.355
tt_hot         -9.71    441     47.6   -46.0  -67.5  0.821  101.4  0.23   0.357
tt_wcs_hot     -10.91   455     40.7   -41.7  -59.9  0.792  101.3  -0.96  0.358
tt_bcs_cold    -7.31    493     54.4   -41.2  -60.9  0.890  98.7   2.74   0.356
ss_wcs_hot     -11.01   447     40.4   -41.5  -59.2  0.791  100.4  -1.03  0.359
ss_wcs_cold    -8.42    487     52.8   -46.0  -67.1  0.862  103.7  1.42   0.355
ff_bcs_cold    -7.09    509     55.5   -41.4  -61.6  0.890  99.8   2.91   0.355
ff_bcs_hot     -8.56    458     51.0   -42.7  -65.2  0.847  99.7   1.46   0.356
ss_bcs_hot     -10.65   432     44.1   -37.5  -57.2  0.794  93.1   -0.34  0.358
ff_wcs_cold    -7.11    484     59.0   -48.3  -77.1  0.893  114.5  2.30   0.349
sf             -8.72    461     52.4   -47.7  -69.9  0.853  101.9  1.20   0.356
fs             -8.57    471     53.0   -47.9  -71.9  0.854  102.9  1.30   0.355
=============  =======  ======  =====  =====  =====  =====  =====  =====  =====

Over 10 mismatch samples at tt the output runs from -9.05 dBm to -8.40 dBm,
the DC power from 441 uW to 482 uW and the drain efficiency from 50.6 % to
53.8 %. At tt the ``net`` bench reads the f0 load as 223 ohm at -0.9
degrees, the magnitude of Z(2f0) as 0.020 R_load and Z(3f0) as 747 ohm at 0.3 degrees, so
the network's own rows hold again. Output power (1.0 dB over -12 dBm at
ss_wcs_hot), DC power, H2, H3, the peak drain voltage, both mismatch rows,
the stability rows (mu at least 1.00025, K at the dip at least 6.0 at
ff_bcs_hot, abs(Delta) at most 0.9951) and the off state (at most
0.071 uW and -42.01 dBm, both at ff_bcs_hot, the second also read again by
the ``off`` bench on that extracted netlist in the change that closed the
drive) are met. The drain efficiency still missed at three
hot corners: 40.4 % at ss_wcs_hot, 40.7 % at tt_wcs_hot and 44.1 % at
ss_bcs_hot against 45 %, up from 31.9 % before the back-annotation. The
split of that loss and its repair follow below. The overall efficiency (14.5 % at
least, stretch row 12 %) and the 2f0 short that the generator sees (12.4 ohm
at most, ss_bcs_hot) now meet their stretch rows, and the gain reads
-1.0 dB to 2.9 dB.

Drive and choice on the extracted block
---------------------------------------

The loss at the hot corners was split by runs of the ``tran`` bench on that
extracted netlist with one corner setting moved at a time (tt transistors,
85 C unless stated). These runs were made on the tree of the change that
brought the back-annotation, with the EMF of 0.498 V, and were not run again
here.

==========================================  ==========  ======================
Setting                                     eta_D (%)   f0 load at the plane
==========================================  ==========  ======================
tt at 27 C, typical passives                52.4        223 ohm, -1.4 deg
tt_hot, typical passives                    47.6        215 ohm, -6.0 deg
MIM at the high corner only                 44.3        204 ohm, -19.1 deg
TopMetal at the high corner only            44.8        196 ohm, -8.4 deg
rppd at the high corner only                46.9        215 ohm, -6.0 deg
tt_wcs_hot (all three)                      40.7        186 ohm, -20.0 deg
ss transistors, typical passives            47.3        215 ohm, -6.1 deg
==========================================  ==========  ======================

The transistor corner costs 0.3 points. At those corners the device runs
current-limited, so the drain efficiency follows the real part of the f0
load, which the lossier spirals and the detuned MIMs pull down together. The
larger cause lies at the input. The sizing sets its EMF from an AC run of
the gate network (gain 0.803 with the gate's back-annotated 9.35 fF), but
the large drive moves the device's gate capacitance, and the extracted gate
network adds its own loss: at 0.4983 V the ``tran`` bench on the extracted
driver read 0.355 V at the gate at tt (a run of the change that closed the
drive, on the extracted netlist of the back-annotated record), where 0.4 V
was meant.

``make drive`` (``python -m gorharmonic.drive``) therefore closes the EMF on
the extracted driver. It runs the short ``tran`` bench at tt on the extracted
netlist, starting from the EMF of the sizing's AC run, and reads
``vgate_amp_v``, the fundamental amplitude at the main device's gate taken as
the mean over the fingers' gate terminals (the extracted core holds the
fingers on two pieces of the gate net). The first correction scales the EMF
by the ratio of the wanted to the read amplitude, and later ones are secant
steps. The loop stops within 1 % of the sizing's 0.4 V and fails after four
runs, or on a bench output that it cannot read. On the committed design it
closed in two runs:

=====  ==========  ============
Run    EMF (V)     Gate (V)
=====  ==========  ============
1      0.49818     0.35438
2      0.56231     0.39983
=====  ==========  ============

The drive file ``designs/classf_driver.drive.toml`` holds the EMF, each run,
the digests of the design, choice and back-annotation files and the record's
values that set the gate drive (width, length and fingers, gate bias and
amplitude, the gate's back-annotated wiring, C_couple, the series and shunt
stabiliser, R_feed and the clamp). ``make`` runs ``make drivecheck`` and stops
when the file is missing, garbled, or closed on other inputs, and the
``tran`` bench makes the same check before every run. The record's values
are compared within a relative 1e-6 and never by a digest of the record,
because the record's last digits move with the BLAS kernel, and the tool's
numerical packages are pinned. The
``gate_drive`` row of ``signoff run`` holds the amplitude at tt within 2 % of
0.4 V. The drive is closed once, on the clean block, and the faults' copies
run with it, because a drive closed again on a fault would hide it.
``tests/test_drive.py`` also holds the bench's amplitude against a second
deck whose ngspice ``fourier`` reads each finger gate net over the last
cycle of a run that ends driven (0.39983 V against 0.39984 V at tt), and
reads a record sized with ``OPENBLAS_CORETYPE=Prescott``, which differs from
the built one byte for byte, as fresh against the committed drive file.

``make choose`` then judges the pairs on this block (see the sizing page for
its rule). On the committed back-annotation, with the spirals coupled, it
gave the trials below (``make choose`` of the change that coupled the
spirals, 17.2 minutes of wall time for the trials and 0.7 minutes for the
fault margins on 7 workers of 8 cores). Each row gives the trial's least
margin in units of the budget's headroom and the worst figure of each row
over the seven runs.

===========  ====  =====  ======  ======  ======  ====  =====  =====  ====  ======  ======
Pair         L3    Clamp  Shunt   EMF     Pout    P_DC  eta_D  H2     V_D   EN-low  Least
                   (um)   (kohm)  (V)     (dBm)   (uW)  (%)    (dBc)  (V)   (dBm)   margin
===========  ====  =====  ======  ======  ======  ====  =====  =====  ====  ======  ======
0.40 V, 150  1     20     1.8     0.5457  -10.07  548   40.3   -36.9  0.73  -41.88  -0.933
0.40 V, 150  1     40     1.8     0.5604  -10.07  547   40.3   -36.9  0.73  -45.61  -0.940
0.50 V, 300  1     20     1.8     0.5501  -9.83   618   46.1   -38.4  0.96  -40.83  0.217
0.50 V, 300  1     40     1.8     0.5649  -9.83   617   46.1   -38.3  0.96  -44.50  0.222
0.45 V, 250  1     20     1.8     0.5502  -9.99   557   46.0   -38.4  0.85  -40.84  0.207
0.45 V, 250  1     40     1.8     0.5650  -9.99   557   46.0   -38.4  0.85  -44.54  0.205
0.50 V, 300  0.95  40     1.8     0.5610  -9.80   641   47.7   -38.1  0.95  -44.92  0.542
===========  ====  =====  ======  ======  ======  ====  =====  =====  ====  ======  ======

Pout and eta_D are the least over the runs (ss_wcs_hot or tt_wcs_hot), P_DC
and V_D the greatest (ff_bcs_cold and ff_wcs_cold with the supplies 5 %
high), H2 the greatest (ss_bcs_hot) and EN-low the ``off`` bench at
ff_bcs_hot with VDD 1.14 V. 0.40 V with 150 ohm misses the drain efficiency
row and stands refused with its figures.

0.50 V with 300 ohm leads on every count, as it did before the spirals were
coupled, and the shunt stays at 1.8 kohm, so neither the pair nor the shunt
moved. With the 20 um clamp its EN-low output reads -40.83 dBm at ff_bcs_hot
with VDD 1.14 V, inside the 3 dB budget, so the clamp grows to 40 um in 16
fingers, which brings it to -44.50 dBm for a 2.7 % larger EMF. L3 x 0.95
then moves the drain's f0 resonance toward the high-C corner and lifts the
drain efficiency at ss_wcs_hot from 46.1 % to 47.7 %, so it is kept. The
least margin fell from 0.622 without the couplings to 0.542, both at the
drain efficiency at ss_wcs_hot. The gate shunt sized for that record is
1.8 kohm, as before (K 2.16 at its dip, ff_wcs_cold, 3.4 GHz, gate 0.65 V,
on the schematic with the back-annotated capacitance and the couplings,
against 1.087 without the couplings), and the choice was judged again with
it. The gate amplitude stays at the sizing's 0.4 V, so the ``stability``
bench forces the gate from 0.45 V to 0.85 V, the record's gate peak.

For the choice kept, ``make choose`` ran the ``net`` rows at tt on the
copies of the faults caught there:

=================  =================  ========  =========  ==========
Entry              Row                Clean     Fault      Past limit
=================  =================  ========  =========  ==========
``c2_shift_3f0``   ``net_3f0_phase``  4.2 deg   -34.1 deg  4.1 deg
``l1_drawn_2f0``   ``net_2f0_short``  0.020     0.126      0.076
=================  =================  ========  =========  ==========

With the couplings the ``c2_shift`` catch lies within 5 degrees of its row
(it was 5.7 degrees past it without them), so the fault has a second
catching entry, ``c2_shift_plan``, in which ``make netlist`` writes the
shifted C2 and ``tests/test_driver.py`` ``test_driver_ports_and_elements``
fails on the element plan's C2 against the record's. The ``l1_drawn`` catch
lies beyond 0.01 R_load of its row.

Results with the closed drive
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table comes from the ``tran`` bench of ``signoff run
signoff/classf_driver.toml`` on the extracted driver of the committed
choice, with the EMF of the drive file and the spirals coupled (the change
that coupled the spirals).

=============  =======  ======  =====  =====  =====  =====  =====  =====  =====
Corner         Pout     P_DC    eta_D  H2     H3     V_D    P_in   Gain   V_g
               (dBm)    (uW)    (%)    (dBc)  (dBc)  (V)    (uW)   (dB)   (V)
=============  =======  ======  =====  =====  =====  =====  =====  =====  =====
tt             -7.85    519     57.3   -48.5  -76.0  0.873  129.1  1.04   0.400
tt_cold        -7.02    539     59.9   -50.5  -74.8  0.894  129.4  1.86   0.399
tt_hot         -8.79    493     53.1   -46.7  -72.4  0.847  128.1  0.14   0.401
tt_wcs_hot     -9.77    509     47.7   -42.5  -61.3  0.823  130.1  -0.91  0.401
tt_bcs_cold    -6.63    567     55.7   -41.8  -62.0  0.901  123.4  2.45   0.402
ss_wcs_hot     -9.80    505     47.7   -42.4  -60.7  0.823  128.9  -0.91  0.402
ss_wcs_cold    -7.52    541     58.9   -46.8  -73.9  0.882  132.3  1.26   0.398
ff_bcs_cold    -6.46    582     56.5   -42.0  -61.9  0.899  124.9  2.57   0.400
ff_bcs_hot     -7.97    510     52.9   -43.1  -66.9  0.863  124.2  1.09   0.402
ss_bcs_hot     -9.68    496     48.6   -38.1  -61.9  0.821  118.6  -0.42  0.402
ff_wcs_cold    -6.41    523     64.8   -49.2  -68.7  0.910  143.2  2.04   0.394
sf             -7.86    517     57.3   -48.4  -75.6  0.874  128.5  1.05   0.400
fs             -7.76    526     57.7   -48.6  -76.8  0.873  129.9  1.10   0.399
=============  =======  ======  =====  =====  =====  =====  =====  =====  =====

Over 10 mismatch samples at tt the output runs from -8.01 dBm to -7.65 dBm,
the DC power from 508 uW to 534 uW and the drain efficiency from 56.4 % to
58.2 %. Every binding row of the specification is met after extraction at
every locked corner and sample. The drain efficiency reads 47.7 % at its
worst corner (ss_wcs_hot), 2.7 points over 45 % and 2.3 points under the
50 % budget. The output power is 2.20 dB over -12 dBm (ss_wcs_hot), the DC
power 168 uW under 750 uW (ff_bcs_cold), H2 13.1 dB under -25 dBc
(ss_bcs_hot) and the peak drain voltage 0.41 V under 1.32 V (ff_wcs_cold).
The gate amplitude at tt reads 0.3998 V against the ``gate_drive`` row's
0.392 V to 0.408 V. The off state reads at most 0.061 uW (ff_bcs_hot) and
-44.68 dBm (ff_wcs_cold) with the 40 um clamp, the stability rows mu at
least 1.0002, K at the dip at least 6.57 (ff_bcs_hot) and abs(Delta) at most
0.99494, and at tt the ``net`` bench reads the f0 load as 218 ohm at 6.2
degrees, the 2f0 short as 0.020 R_load and Z(3f0) as 713 ohm at 4.2
degrees. The overall efficiency (16.5 % at least) and the 2f0 short that
the generator sees (12.2 ohm at most) meet their stretch rows, and the gain
reads -0.91 dB to 2.57 dB against its 10 dB stretch row. The input takes
119 uW to 143 uW.

Rows with the couplings
~~~~~~~~~~~~~~~~~~~~~~~

The table sets the worst figure of each row over the 13 locked corners with
the couplings (``signoff run`` of the change that coupled the spirals, on its
re-sized and re-extracted driver) beside the same figures without them
(``signoff run`` in the clean-clone ``.ci/run`` of the change before, which
closed the drive, on the same pair, L3 scale, clamp and shunt).

==========================  =============  =====================  =====================
Row                         Limit          Without couplings      With couplings
==========================  =============  =====================  =====================
Output power                -12 dBm min    -9.76 (ss_wcs_hot)     -9.80 (ss_wcs_hot)
DC power                    750 uW max     581 (ff_bcs_cold)      582 (ff_bcs_cold)
Drain efficiency            45 % min       48.1 (ss_wcs_hot)      47.7 (ss_wcs_hot)
H2                          -25 dBc max    -37.4 (ss_bcs_hot)     -38.1 (ss_bcs_hot)
H3                          -15 dBc max    -58.4 (ff_bcs_cold)    -60.7 (ss_wcs_hot)
Peak drain voltage          1.32 V max     0.913 (ff_wcs_cold)    0.910 (ff_wcs_cold)
EN-low output               -40 dBm max    -44.65 (ff_wcs_cold)   -44.68 (ff_wcs_cold)
EN-low power                1 uW max       0.061 (ff_bcs_hot)     0.061 (ff_bcs_hot)
Least mu                    1 min          1.0003 (tt_bcs_cold)   1.0002 (tt_bcs_cold)
K at the mu dip             1.05 min       6.36 (ff_bcs_hot)      6.57 (ff_bcs_hot)
f0 load phase at tt         10 deg max     6.1                    6.2
Z(2f0) over R_load at tt    0.05 max       0.020                  0.020
Z(3f0) phase at tt          30 deg max     3.9                    4.2
==========================  =============  =====================  =====================

The sizing re-solves L3 and C_pad with the couplings in place, so the
terminations at tt hardly move. The output loses 0.04 dB, the drain
efficiency 0.4 points and the DC power margin 1.3 uW at their worst corners,
and H2 and H3 move away from their rows. The width fell from 55.4 um to
54.8 um. The
couplings themselves are not small: on the committed driver the ``net``
bench at tt reads Z(f0) as 216 ohm at 9.4 degrees and Z(3f0) as 729 ohm at
-7.9 degrees with them taken out (``benches/net.py --as-given``), so a
sizing that ignored them would put the 3f0 open 12 degrees off. The
3f0 phase row at tt is met at 4.2 degrees.

The rest of the loss
~~~~~~~~~~~~~~~~~~~~

``make losses`` (``benches/losses.py``) splits what the extracted driver
still loses against the schematic with the back-annotated capacitance, each
netlist with its own EMF closed to 0.4 V at the gate at tt, so every case runs
at equal gate amplitude. Each case sets one group of the extraction's
resistors to 1 mohm: the core's source and drain nets (DRAIN and VSS), the
rest of the core (the gate network, RF_IN and the bias nets), and the top
wiring. The table comes from ``make losses`` of the change that closed the
drive.

=========================================  =====  =====  =====  ==========  ==========
Case                                       EMF    Pout   eta_D  Pout        eta_D
                                           (V)    tt     tt     ss_wcs_hot  ss_wcs_hot
=========================================  =====  =====  =====  ==========  ==========
schematic with back-annotated capacitance  0.520  -6.92  62.9   -8.90       52.9
extracted                                  0.562  -7.82  57.7   -9.76       48.1
extracted, core source and drain shorted   0.562  -7.27  61.7   -9.27       51.1
extracted, core gate and bias shorted      0.534  -7.82  57.8   -9.76       48.2
extracted, top wiring shorted              0.562  -7.48  59.0   -9.43       49.4
extracted, every group shorted             0.535  -6.92  63.3   -8.91       52.7
=========================================  =====  =====  =====  ==========  ==========

Pout is in dBm and eta_D in percent. With every group shorted the extracted
driver comes back to the schematic within 0.4 points and 0.01 dB, so the
three groups hold the whole loss. The core's source and drain resistance
costs the most (4.0 points at tt and 3.0 at ss_wcs_hot), because the source
bus is a chain of small resistors that carries every finger's current, and
the top wiring costs 1.3 points (the 3 um feed from the drain junction to L3
is its largest piece on the drain, 1.9 ohm in the extracted netlist). The
gate network costs 0.1 point at equal gate amplitude, but 5 % of the EMF.
The same runs split the loss at tt_wcs_hot as 3.1, 0.1 and 1.2 points and at
ss_bcs_hot as 3.1, -0.1 and 0.9 points (``build/losses/table.txt``).

Planted faults
--------------

=====================  ==============================  ===========================
Fault                  Entry                           Outcome after extraction
=====================  ==============================  ===========================
``c2_shift``           H3 row                          listed miss: -52.4 dBc at
                                                       ss_wcs_hot against -15
``c2_shift``           3f0 phase row at tt             caught: -34.1 degrees
``c2_shift``           element plan against the        caught: the plan's C2 is
                       record                          30 % over the record's
``l1_drawn``           2f0 termination row at tt       caught: 0.126 R_load
``l1_drawn``           H2 row                          listed miss: -28.4 dBc at
                                                       ss_wcs_hot against -25
``l1_missized``        the sizing's own refusal        caught
``l1_missized``        H2 row                          listed miss: the sizing
                                                       refuses first
=====================  ==============================  ===========================

``c2_shift`` raises C2 by 30 % where the driver's generator turns the
record's C2 into the MIM's side, so L2 and C3 keep their values, and the
layout draws the larger MIM from the same plan. Its entries rebuild the
layout and the extraction (``make extract``) before the benches run. On the
driver of the change that coupled the spirals (L3 x 0.95, the closed EMF)
Z(3f0) at tt moves from 713 ohm at 4.2 degrees to 605 ohm at -34.1 degrees,
past the 30 degree row, and H3 from -60.7 dBc to -52.4 dBc at ss_wcs_hot
(``signoff run`` of that change; before the couplings -35.7 degrees and
-53.2 dBc, and on the back-annotated driver before the drive was closed
-38.2 degrees and -49.8 dBc). Because the 3f0 catch now lies within 5
degrees of its row, ``c2_shift_plan`` catches the same patch a second time:
``make netlist`` writes the shifted plan and
``tests/test_driver.py`` ``test_driver_ports_and_elements`` fails on C2. ``l1_drawn`` draws L1 with its inner diameter 30 %
larger in ``gorharmonic.drawn``, where the record's spiral geometry becomes
the PCell's parameters for the netlist generators and the layout scripts
alike, so LVS still matches and the cell grows by about 60 um, which the
layout's placement by drawn extent absorbs. The magnitude of Z(2f0) at tt
rises from 0.020 to 0.126 R_load, and H2 from -42.4 dBc to -28.4 dBc at
ss_wcs_hot, still inside the row (the same run). Before the back-annotation the
tank still blocked most of 3f0 and the L-section filtered the rest, so on
the extracted driver H3 moved only from -58.9 dBc to -50.0 dBc at
ss_wcs_hot, the worst corner with the fault, and Z(3f0) at tt from 444 ohm
at -62.3 degrees to 313 ohm at -71.4 degrees, where the row already missed
(``signoff run`` of the change that brought the layout). On the schematic it moved from -54.1 dBc to -52.4 dBc at
tt_bcs_cold and from -67.8 dBc to -54.6 dBc at tt, and the 3f0 phase at tt
from 62.0 to 42.4 degrees. ``l1_missized`` solves Block 1's series resonance
at 3f0 in the network layer. The sizing then finds no L3 that opens the drain
at 3f0 and refuses the record, so the netlist that the H2 row would judge is
never written.

The sizing's estimate against the transient
--------------------------------------------

The estimate that ranks the pairs was compared with the ``tran`` bench at both
ends of the candidate list, at the corners where each part of it is used
(``tests/test_driver.py``, on the default design, run in ``make test`` of the
change that coupled the spirals). At 0.35 V with 150 ohm the output estimate
is 1.67 dB high at ss_wcs_hot and the DC estimate 21.5 % high at ff_wcs_cold
with the supplies 5 % high. The last pair that stands is 0.55 V with
400 ohm, because 500 ohm misses the sized network's 3f0 open and every
0.6 V pair falls under the output floor once the estimate's optimism is
taken off; there they are 1.58 dB and 22.4 % high. The plan asks for 1.5 dB
and 10 %, so both ends miss on both, and both stand in ``signoff/pending``.
The DC estimate is pessimistic here, so the cap that it sets holds the width
below what the 710 uW budget would allow. The chosen pair's transient DC
power peaks at 582 uW (ff_bcs_cold), 168 uW under the 750 uW row.

Open items
----------

Every binding row is met after extraction with the closed drive and the
spirals coupled. Two stretch rows, the estimate's two ends and three fault
entries stand in ``signoff/pending`` with their figures.
