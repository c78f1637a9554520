Active core
===========

``classf_core`` holds the active part of the class-F driver: the main
``sg13_lv_nmos``, its class-B bias, the gate feed and stabiliser, an off-state
gate clamp, the input coupling capacitor and the drain padding capacitor C_pad.
The spirals, the harmonic network and the L-section are placed around it in
``classf_driver``.

The main device is biased by a diode-connected replica, one finger of the main
device (1:20), which is fed from VDD through ``r_bias`` and the EN switch. The
replica node is decoupled by ``c_bias`` and reaches the main gate through
``r_feed``. RF_IN is coupled to the gate through ``c_couple`` and the series
stabiliser ``r_stab``. The gate is also loaded by a shunt stabiliser, ``r_shunt``
in series with ``c_shunt`` to VSS, which adds loss at the gate at RF. Because
``c_shunt`` blocks DC, the shunt does not move the bias. With EN low the switch
opens and ``r_pulldown`` pulls the replica node, and so the gate, to VSS. An
inverter makes ENB from EN, and with EN low ENB turns on the clamp, which holds
the gate at VSS against the RF drive (see `Off state`_).

Ports
-----

======  =========  ==============================================
Port    Direction  Description
======  =========  ==============================================
RF_IN   input      RF drive, coupled to the gate through c_couple
DRAIN   inout      drain of the main device, with C_pad to VSS
VDD     supply     1.2 V supply of the bias network
EN      input      high to operate, low clamps the gate
VSS     ground     ground and substrate
======  =========  ==============================================

Devices
-------

Every value is a parameter of ``generators/classf_core.py`` and is written
nowhere else. The generator turns each resistance and capacitance into kit
geometry, and writes the netlist and ``build/classf_core/devices.json``, which
the layout script reads. The resistances below are at the typical corner.

=============  ===========================  ====================================
Instance       Device                       Value
=============  ===========================  ====================================
main           sg13_lv_nmos                 W = 40 um, L = 0.13 um, 20 fingers
replica        sg13_lv_nmos                 W = 2 um, L = 0.13 um, 1 finger
switch         sg13_lv_nmos                 W = 4 um, L = 0.13 um
clamp          sg13_lv_nmos                 W = 20 um, L = 0.13 um, 8 fingers
inverter_pmos  sg13_lv_pmos                 W = 1 um, L = 0.13 um
inverter_nmos  sg13_lv_nmos                 W = 0.5 um, L = 0.13 um
r_bias         rppd, 8 segments of 0.5 um   130 kohm
r_pulldown     rppd, 30 segments of 0.5 um  600 kohm
r_feed         rppd, 2 segments of 0.5 um   20 kohm
r_stab         rppd, 2 um wide              150 ohm
r_shunt        rppd, 2 segments of 2 um     1.2 kohm
c_couple       cap_cmim                     1.0 pF
c_bias         cap_cmim                     0.5 pF
c_pad          cap_cmim                     120 fF
c_shunt        cap_cmim                     0.25 pF
=============  ===========================  ====================================

The values in the table are the generator's defaults. Any of them can be
overridden by the ``classf_core`` entry of the sizing record, which the
Makefile passes with ``--record``. The record that ``make sizing`` wrote for
this revision (``build/sizing/classf_driver.json``) sets the main device to
W = 55.4 um with 20 fingers, and so the replica to 2.77 um, and C_pad to
25.7 fF. The clamp's size comes from the choice file, whose ``[clamp]``
table ``make choose`` writes: in the change that closed the drive the clamp
grew to 40 um in 16 fingers, because the larger EMF left the EN-low output
inside its budget (see the driver page). The inverter stays at its defaults.
The sizes are the fields ``clamp_width``, ``clamp_fingers``,
``inverter_nmos_width`` and ``inverter_pmos_width``, and the three devices
take the main device's length.

The resistors are split into straight segments of at most 40 um, so that the
bank is a row of equal bars joined in series on Metal1. Every resistor in the
bank but ``r_stab`` has an even number of segments, so both of its ends face
the routing channel. At the default values the generator draws ``r_shunt`` as
two segments of 2 um x 4.37 um (1199 ohm) and ``c_shunt`` as a 12.855 um
square (0.250 pF).

Bias
----

The replica current is set by ``r_bias`` and the replica's gate-source voltage,
less the share that ``r_pulldown`` takes. ``r_pulldown`` is 600 kohm because a
lower value steals replica current at the cold slow corner, where the gate
voltage is highest. With 300 kohm, 120 kohm for ``r_bias`` and a 1 um switch,
a schematic run gave 60.6 uA at ss, high R, -40 C, against the 60 uA lower
limit.
The EN switch is 4 um wide for the same reason, because its drop grows at the
cold slow corner.

``c_bias`` is not in the first list of the core's parts. It is added so that
the RF that leaks from the gate through ``r_feed`` does not modulate the
replica, which would move the mirror's current under drive.

Gate feed
---------

``r_feed`` loads the gate at RF and sets the time constant of the gate's DC
level, R_feed (C_c + C_gg). The gate capacitance C_gg is 41.6 fF at the bias
point (an ngspice AC run of the main device at V_GS = 0.453 V and V_DS = 0.6 V).

With ``r_feed`` = 20 kohm, the feed takes 0.4^2/(2 x 20 kohm) = 4 uW from the
input at the 0.4 V starting drive. By hand, the gate current at that drive is
0.4 V x omega x 41.6 fF = 0.26 mA, so the 150 ohm stabiliser dissipates about
5 uW. C_gg was read on the 40 um device of the first sizing. With the gate
shunt's C_shunt on the gate as well, the time constant is about
20 kohm x 1.29 pF = 26 ns, or 63 cycles at 2.44 GHz, so a gate that starts from
a full step would need about 440 cycles to settle to 0.1 %. The ``tran`` bench
starts from the settled operating point instead, and its 300 cycles agree with
a 420-cycle run within 0.1 % in DC power (see the driver's page). A 50 kohm
feed would halve the input power it takes but raise the settling in
proportion.

Operating point
---------------

The ``dc`` bench (``benches/dc.py``) runs an operating point with EN high and
DRAIN at 0.6 V, and one with EN low. It prints the quiescent drain current, the
gate bias, the bias power from VDD and the idle power from VDD and DRAIN. It
reads C_dev as the sum of the PSP operating-point values ``cdd``, ``cjd`` and
``cgdol`` over every finger on DRAIN, and compares it with Im(Y22)/omega at
2.44 GHz from an AC run of the same fingers at the same gate bias. The bench
fails when the two differ by more than 5 %.

The project's own rows for the core are held by ``signoff`` at every locked
corner on the extracted netlist:

============  =============  ========================================
Row           Limit          Extracted range over the 13 corners
============  =============  ========================================
core_iq       60 to 240 uA   86.8 uA (ss_wcs_cold) to 174.4 uA (ff_bcs_hot)
core_pbias    at most 10 uW  5.69 uW (ss_wcs_cold) to 8.56 uW (ff_bcs_hot)
core_pidle    at most 1 uW   at most 0.062 uW (ff_bcs_hot)
============  =============  ========================================

The range comes from ``signoff run signoff/classf_driver.toml`` on the layout
of the revision that added the off-state clamp, with the main device at the
record's 55.4 um (``build/signoff/classf_driver/spec/values.csv``). At tt the
extracted core reads C_dev = 36.4 fF from the operating point and 36.6 fF from
Y22. The schematic reads 32.7 fF and 32.8 fF (``make op``), because the
extracted fingers carry the drain diffusion areas as drawn.

Crossings
---------

``make crossings`` runs the ``dc`` bench on the last extracted core over the
full grid of MOS, resistor and capacitor corners, -40, 27 and 85 C, and VDD and
DRAIN together at 95 %, 100 % and 105 % (405 points). It is run outside CI,
before the corners count as closed. It was last run on the earlier layout with
a 40 um main device and no clamp, before the core followed the sizing record,
and has not been run on this revision. That run held every row:

============  ==========================================================
Row           Range over the grid
============  ==========================================================
core_iq       69.2 uA (ss, high R, -40 C, 95 %) to 178.2 uA (ff, low R, 85 C, 105 %)
core_pbias    4.70 uW (ss, high R, -40 C, 95 %) to 9.36 uW (ff, low R, 85 C, 105 %)
core_pidle    at most 0.048 uW (ff, high R, 85 C, 105 %)
============  ==========================================================

The bias power keeps 6 % of margin at the fast, hot, high-supply crossing, which
no locked corner reaches.

Off state
---------

With EN low, ``r_pulldown`` holds the gate at VSS only at DC. The RF drive
still reaches the gate through ``c_couple`` and ``r_stab``, and without a clamp
the gate swings by about 0.4 V, so the main device conducts on the peaks. The
clamp is an ``sg13_lv_nmos`` from the gate to VSS whose gate is on ENB. ENB is
made from EN by an inverter between VDD and VSS, so the clamp is on exactly when
the bias is off. With EN high the clamp is off, and its drain capacitance is
added to the gate.

The clamp width trades the gate swing with EN low against the loss at f0 with
EN high. It is 20 um in 8 fingers of 2.5 um. The figures below come from the
driver's own benches on the schematic, ``signoff sim
signoff/classf_driver.toml off --samples 10`` for EN low and ``signoff sim
signoff/classf_driver.toml tran --samples 10`` for EN high, on the tree of the
commit that added the clamp. Both drive RF_IN with the record's EMF behind
50 ohm at every locked corner.

===================================  =====================  ==================
Figure                               Worst                  Corner
===================================  =====================  ==================
DC power, EN low                     0.080 uW (row: 1 uW)   ff_bcs_hot
RF_OUT, EN low                       -43.1 dBm (row: -40)   ff_wcs_cold
gate's f0 amplitude, EN low          0.075 V                ff_bcs_hot
gate's f0 amplitude, EN high         0.374 V to 0.383 V     over the corners
===================================  =====================  ==================

The RF_OUT that remains scales with the gate swing, as feed-through by the
main device's gate-drain capacitance would. A narrower clamp leaves more of
it, and a wider one loads the gate with EN high. In trial runs of the driver
while the width was chosen, a 16 um clamp left about -41.7 dBm and a 24 um one
took about 1.9 % of the gate amplitude, and these trial runs are not kept in
the repository. On the extracted core the clamp's wiring adds about 3 fF to
the gate.

The inverter drives only the clamp's gate, so it is small, and EN is a static
control. It leaks from VDD in either state, which ``core_pidle`` includes. On
the extracted core, ``signoff sim signoff/classf_driver.toml dc --samples 2``
reads core_iq from 86.8 uA (ss_wcs_cold) to 174.4 uA (ff_bcs_hot), core_pbias
at most 8.56 uW and core_pidle at most 0.062 uW, both at ff_bcs_hot.

Layout
------

``layout/classf_core.py`` places the kit's PCells (``nmos``, ``pmos``,
``rppd``, ``cmim`` and ``via_stack``) and draws the wiring. The resistor bank
is on top, and its ends drop on Metal1 to a channel of Metal2 tracks, one a
net. The transistors sit below the channel with their gate straps facing it,
and a substrate tie runs under them. The capacitors form the bottom row. Their plates
reach the channel on Metal3 and the tie on Metal1. RF_IN and DRAIN are labelled
on TopMetal1, VDD on Metal2, EN and VSS on Metal1.

The shunt stabiliser is placed at the right end of the cell. ``r_shunt`` sits
at the end of the bank, beyond the return of ``r_stab``, and ``c_shunt`` sits
below it at the end of the capacitor row, clear of C_pad. One end of
``r_shunt`` drops to the gate track and the other to a ``shunt_mid`` track
between the channel and the bank. The top plate of ``c_shunt`` reaches the
``shunt_mid`` track on Metal3, and its bottom plate reaches the VSS track on
Metal3 because the substrate tie ends short of it.

The clamp is placed in the transistor row just left of the main device, 1 um
from it. Its drains rise on Metal1 to a bar that joins the main device's gate
strap, so the gate needs no more Metal2 track. Its gates are joined by a poly
strap below the fingers, contacted at the left end, and its sources drop to
the substrate tie across that strap. The inverter sits left of the clamp, with
the pmos above the nmos on a shared gate. The pmos has an nwell of its own,
tied to VDD by an n+ tap beside it, and the tap drops to the VDD track. EN runs
on Metal2 below the row from the switch's EN wire to the inverter's gate
contact, and ENB reaches the clamp's strap contact on Metal1. The VSS drop from
the tie to the channel is placed 2.5 um left of the inverter. The inverter
sits at x = 32 um, or 2 um left of a clamp that has grown past 34 um, so a
16-finger clamp moves the inverter and the VSS drop left into the empty part
of the row (the 40 um clamp passed the kit's DRC and LVS in ``signoff run``
of the change that closed the drive). The script refuses a clamp with an odd
finger count, whose outer strip would be a drain, and a clamp that would
start within 25 um of the tie's left end, near the replica.
