# Spiral extent on TopMetal2

import json
import sys

import pya

# Paths come from klayout -rd
GDS = globals().get("gds")
TOP_METAL2 = (134, 0)
TOP_METAL1 = (126, 0)
STEP = 0.25


def opening(region, bbox, y):
    """Width of the free span around x = 0 on a horizontal line (um)."""
    line = pya.Region(pya.Box(bbox.left, y, bbox.right, y + 1))
    hits = sorted((piece.bbox().left, piece.bbox().right) for piece in (line & region).each_merged())
    left = max((right for left, right in hits if right <= 0), default=None)
    right = min((left for left, right in hits if left >= 0), default=None)
    if left is None or right is None or any(start < 0 < end for start, end in hits):
        return None
    return right - left


def main():
    layout = pya.Layout()
    layout.read(GDS)
    top = layout.top_cell()
    region = pya.Region(top.begin_shapes_rec(layout.layer(*TOP_METAL2))).merged()
    if region.is_empty():
        raise RuntimeError(f"{GDS} has no TopMetal2")
    bbox = region.bbox()
    dbu = layout.dbu

    # Scan the height for the widest free span at the centre line
    widest = 0
    y = bbox.bottom
    while y < bbox.top:
        width = opening(region, bbox, y)
        if width is not None:
            widest = max(widest, width)
        y += round(STEP / dbu)
    under = pya.Region(top.begin_shapes_rec(layout.layer(*TOP_METAL1))).merged()
    print(json.dumps({"cell": top.name, "outer_um": bbox.width() * dbu, "inner_um": widest * dbu,
                      "tm2_area_um2": region.area() * dbu * dbu, "tm1_area_um2": under.area() * dbu * dbu}))


try:
    main()
except Exception as error:
    print(f"measure failed: {error}", file=sys.stderr)
    sys.exit(1)
