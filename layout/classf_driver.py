# Class-F driver layout

import json
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "src"))
from gorharmonic import drawn as spiral_drawn  # noqa: E402

# Paths and spiral orientations come from klayout -rd
RECORD = globals().get("record", "build/sizing/classf_driver.json")
ELEMENTS = globals().get("elements", "build/classf_driver/elements.json")
GDS_DIR = globals().get("gds_dir", "build/gds")
OUT = globals().get("out", "build/gds/classf_driver.gds")
ORIENT = globals().get("orient", "L1=m135,L2=r270,L3=m135,LM=r270")

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0), "Substrate": (40, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "TopMetal1": (126, 2), "TopMetal2": (134, 2)}
LEAD_LABELS = ((126, 2), (134, 2))
TEXT = 25
CELLS = {"L1": "spiral_l1", "L2": "spiral_l2", "L3": "spiral_l3", "LM": "spiral_lm"}
CODES = {"r0": pya.Trans.R0, "r90": pya.Trans.R90, "r180": pya.Trans.R180, "r270": pya.Trans.R270,
         "m0": pya.Trans.M0, "m45": pya.Trans.M45, "m90": pya.Trans.M90, "m135": pya.Trans.M135}

# Grid of the spirals: L1 and L3 on the left, L2 and LM on the right, leads facing the channel
PLACES = {"L1": ("left", "top"), "L2": ("right", "top"), "L3": ("left", "bottom"), "LM": ("right", "bottom")}

# Floor plan (um): channel between the columns, gap between the rows,
# core on the channel's left, drain trunk right of it, load wire at the right
CHANNEL = 120.0
ROW_GAP = 12.0
EDGE = 6.0
JUNCTION_X = 0.0
CORE_GAP = 10.0
FEED = 3.0
FEED_X = -30.0
RF_WIRE = 6.0
LOAD_EDGE = 14.0
CAP_GAP = 4.0
PLATE_TAB = 3.0
TM1_NARROW = 1.64
FRAME = 3.0
BRIDGE = 4.0
STRIP_DROP = 8.0

# Top metal vias (um): TopVia2 square and pitch, TopVia1 square and pitch
TV2 = (0.9, 1.96)
TV1 = (0.42, 0.84)
TV2_ENCLOSURE = 0.5
TV1_ENCLOSURE = 0.42


def dbu(value):
    """Database units on the kit's 5 nm grid."""
    return 5 * round(value * 200)


def snap(value):
    return dbu(value) / 1000


def um(value):
    return f"{value}u"


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))

    def wire(self, layer, x1, y1, x2, y2, width):
        """Straight horizontal or vertical wire from end to end, square ends half a width out."""
        half = width / 2
        if abs(y1 - y2) < 1e-9:
            self.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        elif abs(x1 - x2) < 1e-9:
            self.box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        else:
            raise ValueError(f"wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")

    def vias(self, layer, x1, y1, x2, y2, via, enclosure):
        """Array of square vias filling a box less its enclosure."""
        side, pitch = via
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = int((x2 - x1 - 2 * enclosure - side) / pitch) + 1
        rows = int((y2 - y1 - 2 * enclosure - side) / pitch) + 1
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in {x2 - x1:.2f} x {y2 - y1:.2f} um")
        left = snap((x1 + x2) / 2 - ((columns - 1) * pitch + side) / 2)
        bottom = snap((y1 + y2) / 2 - ((rows - 1) * pitch + side) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + side, y + side)
        return columns * rows

    def top_via(self, x, y, size, height=None):
        """TopMetal1 to TopMetal2, a box of metal on both with its via array."""
        half_x, half_y = size / 2, (size if height is None else height) / 2
        self.box("TopMetal1", x - half_x, y - half_y, x + half_x, y + half_y)
        self.box("TopMetal2", x - half_x, y - half_y, x + half_x, y + half_y)
        return self.vias("TopVia2", x - half_x, y - half_y, x + half_x, y + half_y, TV2, TV2_ENCLOSURE)

    def place(self, name, params, x, y):
        pcell = self.layout.create_cell(name, "SG13_dev", params)
        if pcell is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}")
        self.cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(dbu(x), dbu(y))))
        return pcell

    def stack(self, bottom, top, x, y, columns, rows):
        return self.place("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows},
                          x, y)

    def label(self, layer, text, x, y, size=1.0):
        pin = self.layout.layer(*PIN_LAYERS[layer])
        self.box(layer, x - size, y - size, x + size, y + size)
        self.cell.shapes(pin).insert(pya.Box(dbu(x - size), dbu(y - size), dbu(x + size), dbu(y + size)))
        self.cell.shapes(pin).insert(pya.Text(text, pya.Trans(dbu(x), dbu(y))))

        # The kit's KLayout deck, which extracts the spirals, reads the text layer
        words = self.layout.layer(PIN_LAYERS[layer][0], TEXT)
        self.cell.shapes(words).insert(pya.Text(text, pya.Trans(dbu(x), dbu(y))))

    def tie(self, x, y, length):
        """Horizontal substrate tie under a VSS strip."""
        half = 0.5
        x1, x2 = x - length / 2, x + length / 2
        for name in ("Activ", "Substrate"):
            self.box(name, x1, y - half, x2, y + half)
        self.box("pSD", x1 - 0.03, y - half - 0.03, x2 + 0.03, y + half + 0.03)
        self.box("Metal1", x1, y - half, x2, y + half)
        contact = x1 + 0.1
        while contact + 0.16 <= x2 - 0.1:
            self.box("Cont", contact, y - 0.08, contact + 0.16, y + 0.08)
            contact += 0.36


def read_cell(layout, path, name):
    """Copy the top cell of a GDS, with its hierarchy, into the layout."""
    if not os.path.isfile(path):
        raise RuntimeError(f"no layout at {path}")
    source = pya.Layout()
    source.read(path)
    found = [cell for cell in source.top_cells() if cell.name == name]
    if len(found) != 1:
        raise RuntimeError(f"{path} holds no top cell {name}")
    target = layout.create_cell(name)
    target.copy_tree(found[0])
    return target


def labels(layout, cell, wanted, layers):
    """Positions (um) of the named texts on the given layers in the cell's own shapes."""
    found = {}
    for spec in layers:
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text_string in wanted:
                found[shape.text_string] = pya.DPoint(0, 0) + shape.dtext.trans.disp
    missing = set(wanted) - set(found)
    if missing:
        raise RuntimeError(f"{cell.name} has no label {', '.join(sorted(missing))}")
    return found


def orientations(text):
    table = {}
    for part in text.split(","):
        role, _, code = part.strip().partition("=")
        if role not in CELLS or code.lower() not in CODES:
            raise RuntimeError(f"orientation {part!r} is not ROLE=CODE with ROLE in {', '.join(CELLS)} "
                               f"and CODE in {', '.join(CODES)}")
        table[role] = pya.DTrans(CODES[code.lower()])
    if set(table) != set(CELLS):
        raise RuntimeError(f"orientations given for {', '.join(sorted(table))}, not for every spiral")
    return table


def place_spirals(layout, top, cells, turns):
    """Place each spiral by its own drawn extent, leads facing the channel; return the lead ends per net."""
    boxes = {role: cells[role].dbbox().transformed(turns[role]) for role in CELLS}
    bottom_height = max(boxes[role].height() for role in CELLS if PLACES[role][1] == "bottom")
    top_height = max(boxes[role].height() for role in CELLS if PLACES[role][1] == "top")
    centre_y = {"bottom": bottom_height / 2, "top": bottom_height + ROW_GAP + top_height / 2}

    placed, leads = {}, {}
    for role, (column, row) in PLACES.items():
        box = boxes[role]
        x = -CHANNEL / 2 - box.right if column == "left" else CHANNEL / 2 - box.left
        y = centre_y[row] - box.center().y
        trans = pya.DTrans(snap(x), snap(y)) * turns[role]
        top.insert(pya.DCellInstArray(cells[role].cell_index(), trans))
        placed[role] = box.transformed(pya.DTrans(snap(x), snap(y)))

        # The PCell's leads leave its lower side, so the wire runs outward along the rotated -y
        direction = turns[role] * pya.DVector(0, -1)
        facing = 1 if column == "left" else -1
        if abs(direction.x - facing) > 1e-9:
            raise RuntimeError(f"the orientation of {role} turns its leads away from the channel")
        for name, point in labels(layout, cells[role], ("LA", "LB"), LEAD_LABELS).items():
            end = trans * point
            leads[role, name] = pya.DPoint(snap(end.x), snap(end.y))
    return placed, leads


def draw_cap(draw, side, x, y):
    """cap_cmim with its lower left corner at (x, y); returns its box."""
    draw.place("cmim", {"w": um(side), "l": um(side)}, snap(x), snap(y))
    return pya.DBox(snap(x), snap(y), snap(x) + side, snap(y) + side)


def bottom_plate_to_top(draw, x, y, outward, size):
    """Carry the Metal5 plate out of the MIM to TopVia1 and TopMetal1, then to TopMetal2."""
    end = y + outward
    half = size / 2
    draw.box("Metal5", x - half, min(y, end - half), x + half, max(y, end + half))
    draw.box("TopMetal1", x - half, end - half, x + half, end + half)
    draw.vias("TopVia1", x - half, end - half, x + half, end + half, TV1, TV1_ENCLOSURE)
    draw.top_via(x, end, size)
    return end


def plate_to_frame(draw, box, frame_x):
    """Carry a MIM's Metal5 plate sideways to a stack down to Metal1, and on to a shield frame."""
    toward = 1 if frame_x > box.center().x else -1
    edge = box.right if toward > 0 else box.left
    stack_x = snap(edge + toward * (PLATE_TAB + 1.0))
    y = snap(box.center().y)
    draw.box("Metal5", edge - toward * 1.0, y - 1.0, stack_x, y + 1.0)
    draw.stack("Metal1", "Metal5", stack_x, y, 2, 2)
    draw.box("Metal1", stack_x, y - 1.0, frame_x + toward * FRAME / 2, y + 1.0)


def main():
    record = json.load(open(RECORD))
    elements = json.load(open(ELEMENTS))
    if elements.get("cell") != "classf_driver":
        raise RuntimeError(f"{ELEMENTS} is not the element plan of classf_driver")
    turns = orientations(ORIENT)

    # The plan and the record must be of one sizing, drawn alike
    for role, coil in elements["spirals"].items():
        drawn = spiral_drawn.spiral(role, record)
        if any(abs(coil[key] - drawn[key]) > 1e-12 for key in ("w_m", "s_m", "d_m")) or coil["nr_r"] != drawn["nr_r"]:
            raise RuntimeError(f"the element plan's {role} differs from the sizing record's; run make netlist")

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("classf_driver")
    draw = Drawing(layout, top)
    cells = {role: read_cell(layout, os.path.join(GDS_DIR, f"{name}.gds"), name) for role, name in CELLS.items()}
    core = read_cell(layout, os.path.join(GDS_DIR, "classf_core.gds"), "classf_core")

    # Spirals in the grid, each lead end named by its net
    placed, ends = place_spirals(layout, top, cells, turns)
    net_end = {}
    for role, coil in elements["spirals"].items():
        net_end[role, coil["p"]] = ends[role, "LA"]
        net_end[role, coil["m"]] = ends[role, "LB"]
    mims = elements["mims"]
    width = {role: elements["spirals"][role]["w_m"] * 1e6 for role in CELLS}

    left_x, right_x = -CHANNEL / 2, CHANNEL / 2
    core_box = core.dbbox()
    core_pins = labels(layout, core, ("RF_IN", "DRAIN", "VDD", "EN", "VSS"), ((126, 2), (10, 2), (8, 2)))

    # Drain junction in the channel between L1's and L2's drain leads, the core just above it,
    # so the 2f0 and 3f0 paths are short and only L3's feed runs far
    drain1, drain2 = net_end["L1", "DRAIN"], net_end["L2", "DRAIN"]
    stub_top = max(drain1.y, drain2.y) + RF_WIRE / 2
    core_x = snap(JUNCTION_X - core_pins["DRAIN"].x)
    core_y = snap(stub_top + CORE_GAP - core_box.bottom)
    core_at = pya.DTrans(core_x, core_y)
    top.insert(pya.DCellInstArray(core.cell_index(), core_at))
    pins = {name: core_at * point for name, point in core_pins.items()}
    if core_x + core_box.left < left_x + EDGE:
        raise RuntimeError("the core does not fit the channel left of the drain junction")
    for end in (drain1, drain2):
        draw.wire("TopMetal1", end.x, end.y, JUNCTION_X, end.y, RF_WIRE)
    core_bottom = core_y + core_box.bottom
    draw.wire("TopMetal1", JUNCTION_X, min(drain1.y, drain2.y), JUNCTION_X, core_bottom - 1.0 - RF_WIRE / 2, RF_WIRE)

    # The tab enters the core at its own width, under C_pad, where the core draws nothing on TopMetal1
    draw.wire("TopMetal1", JUNCTION_X, core_bottom - 1.0 - TM1_NARROW, JUNCTION_X, pins["DRAIN"].y, TM1_NARROW)

    # L3 feeds the junction on a narrow wire, since only its branch sees the wire's inductance
    drain3 = net_end["L3", "DRAIN"]
    feed_x = snap(FEED_X)
    draw.wire("TopMetal1", drain3.x, drain3.y, feed_x, drain3.y, FEED)
    draw.top_via(feed_x, drain3.y, FEED + 2.0)
    draw.wire("TopMetal2", feed_x, drain3.y, feed_x, drain1.y, FEED)
    draw.top_via(feed_x, drain1.y, FEED + 2.0, RF_WIRE)

    # C2 between L2's two leads, top plate up to the drain stub, bottom plate to the tank stub
    drain2, tank = net_end["L2", "DRAIN"], net_end["L2", "tank"]
    side2 = mims["c2"]["w"]
    c2_x = snap(right_x - LOAD_EDGE - RF_WIRE - CAP_GAP - side2 - 20.0)
    c2_y = snap((drain2.y + tank.y) / 2 - side2 / 2)
    c2 = draw_cap(draw, side2, c2_x, c2_y)
    upper, lower = (drain2, tank) if drain2.y > tank.y else (tank, drain2)
    draw.box("TopMetal1", c2.center().x - PLATE_TAB / 2, c2.top - 1.0, c2.center().x + PLATE_TAB / 2, upper.y)
    bottom_plate_to_top(draw, c2.center().x, c2.bottom, -(c2.bottom - lower.y), RF_WIRE)
    draw.wire("TopMetal1", tank.x, tank.y, c2.center().x, tank.y, RF_WIRE)

    # C3 from the tank stub to the load wire, which runs down the channel's right side
    side3 = mims["c3"]["w"]
    load_x = snap(right_x - LOAD_EDGE)
    c3_x = snap(load_x - RF_WIRE / 2 - CAP_GAP - side3)
    c3_y = snap(tank.y - width["L2"] / 2 - CAP_GAP - side3)
    c3 = draw_cap(draw, side3, c3_x, c3_y)
    draw.box("TopMetal1", c3.center().x - PLATE_TAB / 2, c3.top - 1.0, c3.center().x + PLATE_TAB / 2, tank.y)
    load_top = snap(c3.center().y)
    draw.box("Metal5", c3.right - 1.0, load_top - 1.0, load_x, load_top + 1.0)
    bottom_plate_to_top(draw, load_x, load_top, 0.0, RF_WIRE)

    # Load: down to LM's lead, with CL beside the stub
    load = net_end["LM", "load"]
    draw.wire("TopMetal2", load_x, load_top, load_x, load.y, RF_WIRE)
    draw.top_via(load_x, load.y, RF_WIRE + 1.0)
    sidel = mims["cl"]["w"]
    cl = draw_cap(draw, sidel, load_x - RF_WIRE / 2 - CAP_GAP - sidel, load.y - width["LM"] / 2 - CAP_GAP - sidel)
    draw.wire("TopMetal1", load.x, load.y, cl.center().x, load.y, width["LM"])
    draw.box("TopMetal1", cl.center().x - PLATE_TAB / 2, cl.top - 1.0, cl.center().x + PLATE_TAB / 2, load.y)

    # Output: from LM's other lead down the channel to the block's lower edge
    out = net_end["LM", "RF_OUT"]
    bottom = min(box.bottom for box in placed.values())
    draw.wire("TopMetal1", out.x, out.y, load_x, out.y, width["LM"])
    draw.top_via(load_x, out.y, RF_WIRE + 1.0)
    draw.wire("TopMetal2", load_x, out.y, load_x, bottom + RF_WIRE / 2, RF_WIRE)
    draw.label("TopMetal2", "RF_OUT", load_x, bottom + RF_WIRE / 2, size=RF_WIRE / 2 - 0.5)

    # C1 at L1's other lead
    block1 = net_end["L1", "b1"]
    side1 = mims["c1"]["w"]
    c1 = draw_cap(draw, side1, left_x + EDGE, block1.y - side1 / 2)
    draw.wire("TopMetal1", block1.x, block1.y, c1.center().x, block1.y, min(width["L1"], side1 - 1.0))

    # Supply: L3's other lead to the two bypass capacitors stacked below its drain lead
    supply = net_end["L3", "VDD_PA"]
    bypass = [mims[name] for name in sorted(mims) if name.startswith("bypass")]
    bypass_boxes = []
    y = bottom + EDGE
    for part in bypass:
        bypass_boxes.append(draw_cap(draw, part["w"], left_x + EDGE, y))
        y += part["w"] + CAP_GAP
    first, last = bypass_boxes[0], bypass_boxes[-1]
    draw.box("TopMetal1", first.center().x - 3.0, first.top - 1.0, first.center().x + 3.0, last.bottom + 1.0)
    draw.wire("TopMetal1", supply.x, supply.y, first.center().x, supply.y, width["L3"])
    draw.label("TopMetal1", "VDD_PA", first.center().x, first.center().y, size=2.0)

    # Ground: capacitor plates and the core's tie row to the nearest shield frame
    frame_left, frame_right = left_x - FRAME / 2, right_x + FRAME / 2
    for box in (c1, *bypass_boxes):
        plate_to_frame(draw, box, frame_left)
    plate_to_frame(draw, cl, frame_right)
    tie_row = pins["VSS"]
    draw.box("Metal1", frame_left - FRAME / 2, tie_row.y - 0.25, tie_row.x, tie_row.y + 0.25)

    # Join the frames: each column across the row gap, and the two columns above every stub
    for column in ("left", "right"):
        upper, lower = (placed[role] for role in PLACES if PLACES[role][0] == column)
        if upper.bottom < lower.bottom:
            upper, lower = lower, upper
        x = (max(upper.left, lower.left) + min(upper.right, lower.right)) / 2
        draw.box("Metal1", x - BRIDGE / 2, lower.top - FRAME, x + BRIDGE / 2, upper.bottom + FRAME)
    strip_y = snap(min(placed["L1"].top, placed["L2"].top) - STRIP_DROP)
    draw.box("Metal1", frame_left - FRAME / 2, strip_y - BRIDGE / 2, frame_right + FRAME / 2, strip_y + BRIDGE / 2)
    draw.tie(0.0, strip_y, CHANNEL / 2)

    # Ports of the core on the top cell's metal
    draw.label("TopMetal1", "RF_IN", pins["RF_IN"].x, pins["RF_IN"].y, size=1.0)
    draw.label("Metal2", "VDD", pins["VDD"].x, pins["VDD"].y, size=0.15)
    draw.label("Metal1", "EN", pins["EN"].x, pins["EN"].y, size=0.13)
    draw.label("Metal1", "VSS", pins["VSS"].x, pins["VSS"].y, size=0.2)

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)
    box = top.dbbox()
    print(f"wrote {OUT}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height() * 1e-6:.4f} mm2")
    for role in CELLS:
        print(f"  {role}: {placed[role].width():.2f} x {placed[role].height():.2f} um at "
              f"({placed[role].left:.2f}, {placed[role].bottom:.2f})")


try:
    main()
except Exception as error:
    print(f"layout failed: {error}", file=sys.stderr)
    sys.exit(1)
