# Spiral cells over their ground shields

import json
import os
import sys

import pya

# Take the PCell's lead positions from the spiral model
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "src"))
from gorharmonic import drawn  # noqa: E402
from gorharmonic.spiral import Geometry  # noqa: E402

# Paths come from klayout -rd
RECORD = globals().get("record", "build/sizing/classf_driver.json")
OUT = globals().get("out", "build/gds")

CELLS = {"L1": "spiral_l1", "L2": "spiral_l2", "L3": "spiral_l3", "LM": "spiral_lm"}
LAYERS = {"Metal1": (8, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0), "Activ": (1, 0), "pSD": (14, 0),
          "Cont": (6, 0), "Substrate": (40, 0)}
PIN_LAYERS = {"Metal1": (8, 2), "TopMetal1": (126, 2), "TopMetal2": (134, 2)}
TEXT = 25
IND = (27, 0)

# Shield strips and slots (um), and the open frame that ties them to VSS
STRIP = 4.0
SLOT = 0.5
FRAME = 3.0
CORNER_GAP = 2.0


def dbu(value):
    """Database units on the kit's 5 nm grid."""
    return 5 * round(value * 200)


def um(value):
    return f"{value}u"


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))


def label(layout, cell, layer, text, x, y, half):
    """Metal, pin shape and text in the top cell."""
    pin = layout.layer(*PIN_LAYERS[layer])
    box(cell, layout.layer(*LAYERS[layer]), x - half, y - half, x + half, y + half)
    box(cell, pin, x - half, y - half, x + half, y + half)
    cell.shapes(pin).insert(pya.Text(text, pya.Trans(dbu(x), dbu(y))))
    words = layout.layer(LAYERS[layer][0], TEXT)
    cell.shapes(words).insert(pya.Text(text, pya.Trans(dbu(x), dbu(y))))


def footprint(cell, layout):
    """Box of the PCell's IND marker (um)."""
    marker = cell.dbbox_per_layer(layout.layer(*IND))
    if marker.empty():
        raise RuntimeError(f"{cell.name} draws no IND marker")
    return marker


def draw_shield(layout, cell, area):
    """Metal1 strips across the spiral's edges in four sectors, joined by a frame open at one corner."""
    metal1 = layout.layer(*LAYERS["Metal1"])
    left, bottom, right, top = area.left, area.bottom, area.right, area.top
    centre_x, centre_y = area.center().x, area.center().y
    pitch = STRIP + SLOT

    # Run horizontal strips in the left and right sectors, out to the frame
    y = bottom + SLOT
    while y + STRIP <= top - SLOT:
        reach = max(abs(y - centre_y), abs(y + STRIP - centre_y)) + SLOT
        if centre_x - reach - left >= STRIP:
            box(cell, metal1, left, y, centre_x - reach, y + STRIP)
            box(cell, metal1, centre_x + reach, y, right, y + STRIP)
        y += pitch

    # Run vertical strips in the top and bottom sectors
    x = left + SLOT
    while x + STRIP <= right - SLOT:
        reach = max(abs(x - centre_x), abs(x + STRIP - centre_x)) + SLOT
        if centre_y - reach - bottom >= STRIP:
            box(cell, metal1, x, bottom, x + STRIP, centre_y - reach)
            box(cell, metal1, x, centre_y + reach, x + STRIP, top)
        x += pitch

    # Join the strips on three sides and most of the fourth, leaving the frame open at one corner
    box(cell, metal1, left - FRAME, bottom + CORNER_GAP, left, top + FRAME)
    box(cell, metal1, left, top, right + FRAME, top + FRAME)
    box(cell, metal1, right, bottom - FRAME, right + FRAME, top)
    box(cell, metal1, left + CORNER_GAP, bottom - FRAME, right, bottom)
    draw_tie(layout, cell, left - FRAME / 2, (bottom + top) / 2)
    return left - FRAME / 2, (bottom + top) / 2


def draw_tie(layout, cell, x, y, length=20.0):
    """Substrate tie under the frame, so the substrate under the spiral is VSS too."""
    half = 0.5
    y1, y2 = y - length / 2, y + length / 2
    for name in ("Activ", "Substrate"):
        box(cell, layout.layer(*LAYERS[name]), x - half, y1, x + half, y2)
    box(cell, layout.layer(*LAYERS["pSD"]), x - half - 0.03, y1 - 0.03, x + half + 0.03, y2 + 0.03)
    contact = y1 + 0.1
    while contact + 0.16 <= y2 - 0.1:
        box(cell, layout.layer(*LAYERS["Cont"]), x - 0.08, contact, x + 0.08, contact + 0.16)
        contact += 0.36


def spiral_cell(layout, name, geometry):
    cell = layout.create_cell(name)
    params = {"w": um(geometry["w_m"] * 1e6), "s": um(geometry["s_m"] * 1e6), "d": um(geometry["d_m"] * 1e6),
              "nr_r": geometry["nr_r"]}
    pcell = layout.create_cell("inductor2", "SG13_dev", params)
    if pcell is None:
        raise RuntimeError("SG13_dev has no PCell inductor2")
    cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))

    # Draw the shield under the IND marker
    vss_x, vss_y = draw_shield(layout, cell, footprint(pcell, layout))
    label(layout, cell, "Metal1", "VSS", vss_x, vss_y + 15.0, 1.0)

    # Label both ends on the metal of the PCell's leads
    shape = Geometry(geometry["w_m"] * 1e6, geometry["s_m"] * 1e6, geometry["d_m"] * 1e6, geometry["nr_r"])
    lead = "TopMetal2" if shape.turns == 1 else "TopMetal1"
    for text, sign in (("LA", -1), ("LB", 1)):
        label(layout, cell, lead, text, sign * shape.lead_offset, 0.0, min(shape.width, 2.0) / 2)
    return cell


def main():
    record = json.load(open(RECORD))
    os.makedirs(OUT, exist_ok=True)
    for role, name in CELLS.items():
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        cell = spiral_cell(layout, name, drawn.spiral(role, record))
        path = os.path.join(OUT, f"{name}.gds")
        layout.write(path)
        print(f"wrote {path}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


try:
    main()
except Exception as error:
    print(f"layout failed: {error}", file=sys.stderr)
    sys.exit(1)
