# Synthetic ground shield cases

import math
import os
import sys

import pya

# Output folder comes from klayout -rd
OUT = globals().get("out")

IND = (27, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
TOPMETAL2 = (134, 0)

# Spiral and shield dimensions (um)
DIAMETER = 100.0
TURN_WIDTH = 10.0
STRIP = 4.0
SLOT = 0.5
FRAME = 3.0
CORNER_GAP = 2.0
LABEL_HALF = 1.0
SECOND_SPIRAL_X = 200.0

# One grid step wider than the widest strip that the check takes (4.01 um)
WIDE_STRIP = 4.015

# Coverage targets either side of the check's 80 % limit
TARGETS = {"coverage_79": 0.79, "coverage_81": 0.81}
SLOT_RANGE = (0.5, 2.0)


def dbu(value):
    """Database units on a 5 nm grid."""
    return 5 * round(value * 200)


def octagon(diameter):
    """Regular octagon centred on the origin, flat sides at +-diameter/2."""
    radius = diameter / 2 / math.cos(math.pi / 8)
    points = []
    for k in range(8):
        angle = math.pi / 8 + k * math.pi / 4
        points.append(pya.Point(dbu(radius * math.cos(angle)), dbu(radius * math.sin(angle))))
    return pya.Polygon(points)


def box(x1, y1, x2, y2):
    return pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))


def sector_strips(half, slot, strip):
    """Horizontal strips of the left sector, clear of both diagonals by one slot."""
    strips = pya.Region()
    y = -half + slot
    while y + strip <= half - slot:
        end = -(max(abs(y), abs(y + strip)) + slot)
        if end + half >= strip:
            strips.insert(box(-half, y, end, y + strip))
        y += strip + slot
    return strips


def shield(slot=SLOT, closed=False, strip=STRIP):
    """Strips in four sectors under the octagon, joined by a frame open at the bottom-left corner."""
    half = DIAMETER / 2
    left = sector_strips(half, slot, strip)

    # Turn the left sector into the other three
    strips = pya.Region()
    for rotation in (pya.Trans.R0, pya.Trans.R90, pya.Trans.R180, pya.Trans.R270):
        strips += left.transformed(pya.Trans(rotation))

    # Frame the strips, leaving the corner gap unless the case wants a ring
    gap = -FRAME if closed else CORNER_GAP
    frame = pya.Region()
    frame.insert(box(-half - FRAME, -half + gap, -half, half + FRAME))
    frame.insert(box(-half, half, half + FRAME, half + FRAME))
    frame.insert(box(half, -half - FRAME, half + FRAME, half))
    frame.insert(box(-half + gap, -half - FRAME, half, -half))
    return strips + frame


def plate():
    """Solid Metal1 over the marker and the frame, with no slot."""
    half = DIAMETER / 2 + FRAME
    return pya.Region(box(-half, -half, half, half))


def coverage(metal):
    marker = pya.Region(octagon(DIAMETER))
    return (metal & marker).area() / marker.area()


def slot_for(target):
    """Slot width on the grid whose shield coverage lies nearest the target."""
    best = None
    step = 0.005
    count = round((SLOT_RANGE[1] - SLOT_RANGE[0]) / step)
    for index in range(count + 1):
        slot = SLOT_RANGE[0] + index * step
        error = abs(coverage(shield(slot)) - target)
        if best is None or error < best[0]:
            best = (error, slot)
    return best[1]


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    return layout


def spiral(layout, marker=True):
    """Stand-in for the kit PCell: one TopMetal2 turn and the IND marker."""
    cell = layout.create_cell("inductor")
    turn = pya.Region(octagon(DIAMETER - 4.0)) - pya.Region(octagon(DIAMETER - 4.0 - 2 * TURN_WIDTH))
    cell.shapes(layout.layer(*TOPMETAL2)).insert(turn)
    if marker:
        cell.shapes(layout.layer(*IND)).insert(octagon(DIAMETER))
    return cell


def place(top, cell, x=0.0):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(dbu(x), 0)))


def draw_shield(layout, top, metal, x=0.0, tied=True):
    """Shield metal in the top cell, with the VSS label on the left frame."""
    top.shapes(layout.layer(*METAL1)).insert(metal.moved(dbu(x), 0))
    if not tied:
        return
    label_x = x - DIAMETER / 2 - FRAME / 2
    label_y = 15.0
    pad = box(label_x - LABEL_HALF, label_y - LABEL_HALF, label_x + LABEL_HALF, label_y + LABEL_HALF)
    top.shapes(layout.layer(*METAL1)).insert(pad)
    top.shapes(layout.layer(*METAL1_PIN)).insert(pad)
    for layer in (METAL1_PIN, METAL1_TEXT):
        top.shapes(layout.layer(*layer)).insert(pya.Text("VSS", pya.Trans(dbu(label_x), dbu(label_y))))


def single(name, metal=None, tied=True, marker=True):
    layout = new_layout()
    top = layout.create_cell(name)
    place(top, spiral(layout, marker))
    if metal is not None:
        draw_shield(layout, top, metal, tied=tied)
    return layout


def two_spirals():
    layout = new_layout()
    top = layout.create_cell("two_spirals_one_bare")
    cell = spiral(layout)
    place(top, cell)
    place(top, cell, SECOND_SPIRAL_X)
    draw_shield(layout, top, shield())
    return layout


def two_top_cells():
    layout = single("shielded", shield())
    loose = layout.create_cell("loose")
    loose.shapes(layout.layer(*METAL1)).insert(box(300.0, 0.0, 310.0, 10.0))
    return layout


def write(layout, name, note):
    path = os.path.join(OUT, f"{name}.gds")
    layout.write(path)
    print(f"wrote {path}: {note}")


def main():
    if not OUT:
        raise RuntimeError("no output folder given (klayout -rd out=DIR)")
    os.makedirs(OUT, exist_ok=True)

    # Write the plain cases
    write(single("shielded", shield()), "shielded", f"coverage {100 * coverage(shield()):.3f} %")
    write(single("no_shield"), "no_shield", "marker only")
    write(single("closed_loop", shield(closed=True)), "closed_loop", "frame closed all round")
    write(single("not_tied", shield(), tied=False), "not_tied", "no VSS label")
    write(single("no_marker", shield(), marker=False), "no_marker", "shield without an IND layer")
    write(two_spirals(), "two_spirals_one_bare", f"shielded at x 0 um, bare at x {SECOND_SPIRAL_X:.0f} um")
    write(two_top_cells(), "two_top_cells", "top cells shielded and loose")
    write(single("solid_plate", plate()), "solid_plate", "unslotted Metal1 plate tied to VSS")
    wide = shield(strip=WIDE_STRIP)
    write(single("wide_strips", wide), "wide_strips",
          f"strips {WIDE_STRIP:.3f} um, coverage {100 * coverage(wide):.3f} %")

    # Search slot widths for the coverage cases
    for name, target in TARGETS.items():
        slot = slot_for(target)
        metal = shield(slot)
        write(single(name, metal), name, f"slot {slot:.3f} um, coverage {100 * coverage(metal):.3f} %")

    # Write bytes that no reader takes for a GDS
    path = os.path.join(OUT, "garbage.gds")
    with open(path, "wb") as stream:
        stream.write(b"not a gds" * 10)
    print(f"wrote {path}: not a GDS")


try:
    main()
except Exception as error:
    print(f"shield cases failed: {error}", file=sys.stderr)
    sys.exit(1)
