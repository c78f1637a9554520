# Class-F core layout

import json
import os
import sys

import pya

# Paths come from klayout -rd
PLAN = globals().get("plan", "build/classf_core/devices.json")
GDS = globals().get("gds", "build/gds/classf_core.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "Substrate": (40, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "TopMetal1": (126, 2)}

# Floor plan (um): resistor bank on top, routing channel, transistor row,
# substrate tie, capacitor row at the bottom, shunt stabiliser at the right end,
# gate clamp and its inverter in the row left of the main device
SEGMENT_GAP = 0.9
BANK_Y = 12.0
TRACK_Y = {"gate": 5.5, "bias": 6.5, "feed_top": 7.5, "VSS": 8.5, "VDD": 9.5, "coupled": 10.5, "shunt_mid": 11.5}
TRACK_WIDTH = 0.4
STUB_WIDTH = 0.3
VIA = 0.19
TIE_Y = (-2.0, -1.5)
CAP_TOP = -5.0
STACK_Y = -3.2

SWITCH_X = 2.0
REPLICA_X = 4.5
INVERTER_X = 32.0
INVERTER_GAP = 2.0
CLAMP_GAP = 1.0
PMOS_Y = 2.0
MAIN_X = 40.0
VSS_DROP_GAP = 2.5
TIE_X = (4.0, 57.5)


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.tracks = {}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))

    def place(self, name, params, x, y):
        pcell = self.layout.create_cell(name, "SG13_dev", params)
        if pcell is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}")
        trans = pya.Trans(dbu(x), dbu(y))
        self.cell.insert(pya.CellInstArray(pcell.cell_index(), trans))
        return pcell

    def stack(self, bottom, top, x, y):
        return self.place("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 2, "vn_rows": 2}, x, y)

    def via1(self, x, y):
        x, y = dbu(x) / 1000, dbu(y) / 1000
        half = VIA / 2
        self.box("Via1", x - half, y - half, x + half, y + half)
        self.box("Metal1", x - 0.15, y - 0.2, x + 0.15, y + 0.2)
        self.box("Metal2", x - 0.2, y - TRACK_WIDTH / 2, x + 0.2, y + TRACK_WIDTH / 2)

    def via2(self, x, y):
        x, y = dbu(x) / 1000, dbu(y) / 1000
        half = VIA / 2
        self.box("Via2", x - half, y - half, x + half, y + half)
        self.box("Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("Metal2", x - 0.2, y - TRACK_WIDTH / 2, x + 0.2, y + TRACK_WIDTH / 2)

    def stub(self, net, x, y_from, layer="Metal1"):
        """Run a vertical wire from a pin to its channel track."""
        x = dbu(x) / 1000
        y = TRACK_Y[net]
        reach = 0.2 if y_from < y else -0.2
        half = STUB_WIDTH / 2 if layer == "Metal1" else 0.2
        self.box(layer, x - half, y_from, x + half, y + reach)
        if layer == "Metal1":
            self.via1(x, y)
        else:
            self.via2(x, y)
        self.tracks.setdefault(net, []).append(x)

    def draw_tracks(self):
        for net, xs in self.tracks.items():
            y = TRACK_Y[net]
            self.box("Metal2", min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)

    def label(self, layer, text, x, y, size=0.3):
        pin = self.layout.layer(*PIN_LAYERS[layer])
        self.box(layer, x - size, y - size, x + size, y + size)
        self.cell.shapes(pin).insert(pya.Box(dbu(x - size), dbu(y - size), dbu(x + size), dbu(y + size)))
        self.cell.shapes(pin).insert(pya.Text(text, pya.Trans(dbu(x), dbu(y))))


def dbu(value):
    """Database units on the kit's 5 nm grid."""
    return 5 * round(value * 200)


def um(value):
    return f"{value}u"


def snap(value):
    """Coordinate on the kit's 5 nm grid (um)."""
    return dbu(value) / 1000


def draw_segments(draw, name, device, x):
    """Draw a resistor as straight segments joined end to end."""
    width, length = device["w"], device["l"]
    pitch = width + SEGMENT_GAP
    if device["segments"] % 2:
        raise ValueError(f"{name} needs an even segment count to end at the channel")
    first_x = x
    for index in range(device["segments"]):
        draw.place("rppd", {"w": um(width), "l": um(length)}, x, BANK_Y)
        if index + 1 < device["segments"]:
            at_top = index % 2 == 0
            y1, y2 = (BANK_Y + length + 0.13, BANK_Y + length + 0.43) if at_top else (BANK_Y - 0.43, BANK_Y - 0.13)
            draw.box("Metal1", x + 0.02, y1, x + pitch + width - 0.02, y2)
        x += pitch
    return (first_x + width / 2, x - pitch + width / 2), x


def draw_bank(draw, devices):
    x = 0.0
    ends = {}
    for name in ("r_bias", "r_pulldown", "r_feed"):
        ends[name], x = draw_segments(draw, name, devices[name], x)

    stab = devices["r_stab"]
    stab_x = x + 0.2
    draw.place("rppd", {"w": um(stab["w"]), "l": um(stab["l"])}, stab_x, BANK_Y)
    ends["r_stab"] = (stab_x + stab["w"] / 2, stab_x + stab["w"] + 1.0)

    # Return the stabiliser's top end along the bank's right edge
    side_x = ends["r_stab"][1]
    top = BANK_Y + stab["l"] + 0.13
    draw.box("Metal1", stab_x + 0.02, top, side_x + STUB_WIDTH / 2, top + 0.3)
    draw.box("Metal1", side_x - STUB_WIDTH / 2, TRACK_Y["coupled"], side_x + STUB_WIDTH / 2, top + 0.3)

    # Place the shunt stabiliser beyond the return
    ends["r_shunt"], _ = draw_segments(draw, "r_shunt", devices["r_shunt"], side_x + 1.0)
    return ends


def draw_main(draw, device):
    """Main device with top gate strap and drain bus on Metal2."""
    fingers = device["ng"]
    finger_w = device["w"] / fingers
    draw.place("nmos", {"w": um(device["w"]), "l": um(device["l"]), "ng": fingers}, MAIN_X, 0)
    x0 = MAIN_X
    pitch = 0.51
    top = finger_w

    # Strap the gate fingers above the active area
    gate_left = x0 + 0.34
    gate_right = x0 + 0.34 + pitch * (fingers - 1) + device["l"]
    draw.box("GatPoly", gate_left - 0.1, top + 0.18, gate_right + 0.1, top + 0.58)
    for finger in range(fingers):
        centre = x0 + 0.34 + device["l"] / 2 + pitch * finger
        draw.box("Cont", centre - 0.08, top + 0.35, centre + 0.08, top + 0.51)
    draw.box("Metal1", gate_left - 0.1, top + 0.30, gate_right + 0.1, top + 0.56)
    gate_x = (gate_left + gate_right) / 2
    draw.stub("gate", gate_x, top + 0.56)

    # Sources down to the substrate tie, drains up to Metal2
    bus_bottom, bus_top = 0.25, top - 0.25
    for strip in range(fingers + 1):
        left = x0 + 0.07 + pitch * strip
        if strip % 2 == 0:
            draw.box("Metal1", left, TIE_Y[1], left + 0.16, 0.1)
        else:
            draw.box("Metal1", left - 0.025, 0, left + 0.185, top)
            centre = left + 0.08
            y = bus_bottom + 0.15
            while y + VIA <= bus_top - 0.05:
                draw.box("Via1", centre - VIA / 2, y, centre + VIA / 2, y + VIA)
                y += VIA + 0.26
    drain_end = x0 + 0.07 + pitch * fingers + 3.0
    draw.box("Metal2", x0 - 0.2, bus_bottom, drain_end, bus_top)
    strap = (gate_left - 0.1, top + 0.30, top + 0.56)
    return drain_end, (bus_bottom + bus_top) / 2, strap


def draw_clamp(draw, device, strap):
    """Gate clamp beside the main device: drains join its gate strap on Metal1, ENB on a poly strap below."""
    fingers = device["ng"]
    if fingers % 2:
        raise ValueError("the clamp needs an even finger count so both outer strips are sources")
    pitch = 0.51
    x0 = snap(MAIN_X - CLAMP_GAP - pitch * fingers - 0.3)
    if x0 < TIE_X[0] + 25.0:
        raise ValueError(f"a clamp of {fingers} fingers starts at {x0:.2f} um, too near the replica")
    draw.place("nmos", {"w": um(device["w"]), "l": um(device["l"]), "ng": fingers}, x0, 0)
    strap_x, strap_bottom, strap_top = strap

    # Strap the gates below the active area and contact the strap at its left end
    gate_right = x0 + 0.34 + pitch * (fingers - 1) + device["l"]
    head_x = x0 - 0.3
    draw.box("GatPoly", head_x - 0.2, -0.58, gate_right + 0.1, -0.18)
    draw.box("Cont", head_x - 0.08, -0.46, head_x + 0.08, -0.30)
    enb_y = (-0.51, -0.25)
    draw.box("Metal1", head_x - 0.15, enb_y[0], head_x + 0.15, enb_y[1])

    # Sources down to the tie, drains up to a bar that meets the main gate strap
    first_drain = x0 + 0.07 + pitch
    for strip in range(fingers + 1):
        left = x0 + 0.07 + pitch * strip
        if strip % 2 == 0:
            draw.box("Metal1", left, TIE_Y[1], left + 0.16, 0.1)
        else:
            draw.box("Metal1", left - 0.025, 0, left + 0.185, strap_top)
    draw.box("Metal1", first_drain - 0.025, strap_bottom, strap_x + 0.1, strap_top)
    return head_x + 0.15, enb_y, x0


def draw_inverter(draw, devices, enb_end, enb_y, en_y, x0=INVERTER_X):
    """ENB inverter: nmos in the row, pmos above it in an nwell with its own tie."""
    nmos, pmos = devices["inverter_nmos"], devices["inverter_pmos"]
    left, right = x0 + 0.07, x0 + 0.58
    draw.place("nmos", {"w": um(nmos["w"]), "l": um(nmos["l"]), "ng": 1}, x0, 0)
    draw.place("pmos", {"w": um(pmos["w"]), "l": um(pmos["l"]), "ng": 1}, x0, PMOS_Y)

    # Join the two gates and bring out a poly head on the left for EN
    draw.box("GatPoly", x0 + 0.34, nmos["w"] + 0.18, x0 + 0.34 + nmos["l"], PMOS_Y - 0.18)
    head_y = (nmos["w"] + PMOS_Y) / 2
    head_x = x0 - 0.3
    draw.box("GatPoly", head_x - 0.2, head_y - 0.2, x0 + 0.34 + nmos["l"], head_y + 0.2)
    draw.box("Cont", head_x - 0.08, head_y - 0.08, head_x + 0.08, head_y + 0.08)
    draw.via1(head_x, head_y)
    draw.box("Metal2", head_x - 0.2, en_y - TRACK_WIDTH / 2, head_x + 0.2, head_y)

    # ENB on the right strips, down and across to the clamp's strap contact
    draw.box("Metal1", right, enb_y[0], right + 0.16, PMOS_Y + pmos["w"])
    draw.box("Metal1", right, enb_y[0], enb_end, enb_y[1])

    # nmos source to the tie
    draw.box("Metal1", left, TIE_Y[1], left + 0.16, 0.1)

    # nwell tie left of the pmos, strapped to its source
    tap_side = 1.0
    tap_x, tap_y = x0 - 0.6 - tap_side, PMOS_Y
    draw.box("Activ", tap_x, tap_y, tap_x + tap_side, tap_y + tap_side)
    draw.box("Metal1", tap_x + 0.1, tap_y + 0.1, tap_x + tap_side - 0.1, tap_y + tap_side - 0.1)
    for column in (0.25, 0.59):
        for row in (0.25, 0.59):
            draw.box("Cont", tap_x + column, tap_y + row, tap_x + column + 0.16, tap_y + row + 0.16)
    draw.box("Metal1", tap_x + tap_side - 0.2, tap_y + 0.3, left + 0.16, tap_y + 0.7)
    draw.box("NWell", tap_x - 0.31, PMOS_Y - 0.31, x0 + 1.12, PMOS_Y + max(pmos["w"], tap_side) + 0.31)
    draw.stub("VDD", tap_x + tap_side / 2, tap_y + tap_side - 0.1)
    return head_x


def draw_gate_head(draw, x, y_edge, l, upward):
    """Poly contact head above or below a single finger."""
    centre = x + 0.34 + l / 2
    if upward:
        draw.box("GatPoly", x + 0.34, y_edge, x + 0.34 + l, y_edge + 0.4)
        draw.box("GatPoly", centre - 0.15, y_edge + 0.2, centre + 0.15, y_edge + 0.5)
        draw.box("Cont", centre - 0.08, y_edge + 0.27, centre + 0.08, y_edge + 0.43)
        return centre, y_edge + 0.22, y_edge + 0.48
    draw.box("GatPoly", x + 0.34, y_edge - 0.4, x + 0.34 + l, y_edge)
    draw.box("GatPoly", centre - 0.15, y_edge - 0.5, centre + 0.15, y_edge - 0.2)
    draw.box("Cont", centre - 0.08, y_edge - 0.43, centre + 0.08, y_edge - 0.27)
    return centre, y_edge - 0.48, y_edge - 0.22


def draw_replica(draw, device):
    draw.place("nmos", {"w": um(device["w"]), "l": um(device["l"]), "ng": 1}, REPLICA_X, 0)
    height = device["w"]
    source, drain = REPLICA_X + 0.07, REPLICA_X + 0.58

    # Tie gate to drain above the active area
    centre, y1, y2 = draw_gate_head(draw, REPLICA_X, height + 0.18, device["l"], True)
    draw.box("Metal1", centre - 0.13, y1, drain + 0.16, y2)
    draw.box("Metal1", source, TIE_Y[1], source + 0.16, 0.1)
    draw.stub("bias", drain + 0.08, height - 0.1)


def draw_switch(draw, device):
    draw.place("nmos", {"w": um(device["w"]), "l": um(device["l"]), "ng": 1}, SWITCH_X, 0)
    height = device["w"]
    source, drain = SWITCH_X + 0.07, SWITCH_X + 0.58
    draw.stub("bias", source + 0.08, height - 0.1)
    draw.stub("feed_top", drain + 0.08, height - 0.1)

    # EN leaves to the left below the device
    centre, y1, y2 = draw_gate_head(draw, SWITCH_X, -0.18, device["l"], False)
    draw.box("Metal1", -1.0, y1, centre + 0.13, y2)
    draw.label("Metal1", "EN", -0.7, (y1 + y2) / 2, size=0.13)
    return (y1 + y2) / 2


def draw_enable(draw, en_y, inverter_x):
    """Carry EN on Metal2 under the row from the switch to the inverter."""
    start = SWITCH_X - 0.8
    draw.via1(start, en_y)
    draw.box("Metal2", start - 0.2, en_y - TRACK_WIDTH / 2, inverter_x + 0.2, en_y + TRACK_WIDTH / 2)


def draw_tie(draw, drop_x):
    """Substrate tie along the transistor row, with its drop to the VSS track at drop_x."""
    x1, x2 = TIE_X
    y1, y2 = TIE_Y
    draw.box("Activ", x1, y1, x2, y2)
    draw.box("Substrate", x1, y1, x2, y2)
    draw.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    draw.box("Metal1", x1, y1, x2, y2)
    x = x1 + 0.1
    while x + 0.16 <= x2 - 0.1:
        draw.box("Cont", x, (y1 + y2) / 2 - 0.08, x + 0.16, (y1 + y2) / 2 + 0.08)
        x += 0.36
    draw.box("Metal1", drop_x - 0.15, y2, drop_x + 0.15, TRACK_Y["VSS"])
    draw.via1(drop_x, TRACK_Y["VSS"])
    draw.tracks.setdefault("VSS", []).append(drop_x)
    draw.label("Metal1", "VSS", x1 + 0.5, (y1 + y2) / 2, size=0.2)


def draw_cap(draw, device, x):
    """One cap_cmim with its top edge on the capacitor row."""
    side = device["w"]
    y = CAP_TOP - side
    draw.place("cmim", {"w": um(side), "l": um(side)}, x, y)
    return x, y, side


def bottom_plate_tab(draw, x, top_layer):
    """Carry the Metal5 bottom plate up to a via stack."""
    draw.box("Metal5", x - 0.35, CAP_TOP + 0.5, x + 0.35, STACK_Y)
    draw.stack(top_layer, "Metal5", x, STACK_Y)


def top_plate_tab(draw, x, bottom_layer, y=STACK_Y):
    """Carry the TopMetal1 plate up to a via stack."""
    draw.box("TopMetal1", x - 0.82, CAP_TOP - 1.0, x + 0.82, y)
    draw.stack(bottom_layer, "TopMetal1", x, y)


def draw_caps(draw, devices, drain_end, drain_y, shunt_left):
    bias_x, _, bias_side = draw_cap(draw, devices["c_bias"], 0.0)
    couple_x, couple_y, couple_side = draw_cap(draw, devices["c_couple"], bias_x + bias_side + 2.0)

    # Centre C_pad under the drain tab, since the sizing can make it small, but keep it clear of C_couple
    tab_x = drain_end - 0.9
    pad_x = max(couple_x + couple_side + 2.2, snap(tab_x - devices["c_pad"]["w"] / 2))
    pad_x, _, pad_side = draw_cap(draw, devices["c_pad"], pad_x)

    # C_bias: top plate to the bias track, bottom plate to the tie
    plus_x = bias_x + bias_side / 2
    top_plate_tab(draw, plus_x, "Metal3")
    draw.stub("bias", plus_x, STACK_Y, layer="Metal3")
    minus_x = bias_x + bias_side - 2.0
    bottom_plate_tab(draw, minus_x, "Metal1")
    draw.box("Metal1", minus_x - 0.35, STACK_Y, minus_x + 0.35, TIE_Y[0])

    # C_couple: bottom plate to the coupled track, top plate is RF_IN
    minus_x = couple_x + couple_side / 2
    bottom_plate_tab(draw, minus_x, "Metal3")
    draw.stub("coupled", minus_x, STACK_Y, layer="Metal3")
    draw.label("TopMetal1", "RF_IN", couple_x + couple_side / 2, couple_y + couple_side / 2, size=1.0)

    # C_pad: top plate to the drain bus, bottom plate to the tie
    draw.box("TopMetal1", tab_x - 0.82, CAP_TOP - 1.0, tab_x + 0.82, drain_y + 0.82)
    draw.stack("Metal2", "TopMetal1", tab_x, drain_y)
    draw.label("TopMetal1", "DRAIN", tab_x, drain_y, size=0.8)
    minus_x = pad_x + pad_side - 1.0
    bottom_plate_tab(draw, minus_x, "Metal1")
    draw.box("Metal1", minus_x - 0.35, STACK_Y, minus_x + 0.35, TIE_Y[0])
    if not (pad_x < tab_x - 0.82 and tab_x + 0.82 < pad_x + pad_side):
        raise ValueError(f"the drain tab at {tab_x:.2f} um misses C_pad from {pad_x:.2f} um to {pad_x + pad_side:.2f} um")

    # C_shunt under the shunt resistor: top plate to its track, bottom plate to the VSS track
    shunt_x, _, shunt_side = draw_cap(draw, devices["c_shunt"], max(shunt_left, pad_x + pad_side + 2.2))
    plus_x = shunt_x + shunt_side / 2
    minus_x = shunt_x + shunt_side - 1.0
    if minus_x - plus_x < 1.5:
        raise ValueError(f"C_shunt of {shunt_side:.2f} um is too small for its two plate tabs")
    top_plate_tab(draw, plus_x, "Metal3")
    draw.stub("shunt_mid", plus_x, STACK_Y, layer="Metal3")
    bottom_plate_tab(draw, minus_x, "Metal3")
    draw.stub("VSS", minus_x, STACK_Y, layer="Metal3")


def main():
    devices = json.load(open(PLAN))["devices"]
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell("classf_core")
    draw = Drawing(layout, cell)

    # Place the resistor bank and its channel pins
    ends = draw_bank(draw, devices)
    draw.stub("VDD", ends["r_bias"][0], BANK_Y - 0.3)
    draw.stub("feed_top", ends["r_bias"][1], BANK_Y - 0.3)
    draw.stub("bias", ends["r_pulldown"][0], BANK_Y - 0.3)
    draw.stub("VSS", ends["r_pulldown"][1], BANK_Y - 0.3)
    draw.stub("bias", ends["r_feed"][0], BANK_Y - 0.3)
    draw.stub("gate", ends["r_feed"][1], BANK_Y - 0.3)
    draw.stub("gate", ends["r_stab"][0], BANK_Y - 0.3)
    draw.via1(ends["r_stab"][1], TRACK_Y["coupled"])
    draw.tracks.setdefault("coupled", []).append(ends["r_stab"][1])
    draw.stub("gate", ends["r_shunt"][0], BANK_Y - 0.3)
    draw.stub("shunt_mid", ends["r_shunt"][1], BANK_Y - 0.3)

    # Place the transistors, tie and capacitors
    en_y = draw_switch(draw, devices["switch"])
    draw_replica(draw, devices["replica"])
    drain_end, drain_y, strap = draw_main(draw, devices["main"])
    enb_end, enb_y, clamp_x = draw_clamp(draw, devices["clamp"], strap)

    # Move the inverter and the tie's drop left of a clamp that has grown past the default row
    inverter_x = min(INVERTER_X, snap(clamp_x - INVERTER_GAP))
    inverter_head = draw_inverter(draw, devices, enb_end, enb_y, en_y, inverter_x)
    draw_enable(draw, en_y, inverter_head)
    draw_tie(draw, inverter_x - VSS_DROP_GAP)
    draw_caps(draw, devices, drain_end, drain_y, ends["r_shunt"][0] - devices["r_shunt"]["w"] / 2)

    # Finish the channel and the supply pin
    draw.tracks["VDD"].append(-0.7)
    draw.draw_tracks()
    draw.label("Metal2", "VDD", -0.7, TRACK_Y["VDD"], size=0.15)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    print(f"wrote {GDS}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


try:
    main()
except Exception as error:
    print(f"layout failed: {error}", file=sys.stderr)
    sys.exit(1)
