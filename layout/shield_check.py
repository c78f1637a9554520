# Ground shield check under the spirals

import math
import os
import sys

import pya

# Paths come from klayout -rd
GDS = globals().get("gds")
CELL = globals().get("cell")

IND = (27, 0)
METAL1 = (8, 0)
LABEL_LAYERS = ((8, 2), (8, 25))
NET = "VSS"

# Coverage limit as a fraction, compared in whole database units
COVERAGE_NUMERATOR = 4
COVERAGE_DENOMINATOR = 5

# Widest shield strip (um) and the layout grid it is drawn on
STRIP_WIDTH = 4.0
GRID = 0.005

# Size with square corners, because a round or cut corner leaves metal where
# a strip meets the frame in a T or an L
SQUARE_CORNERS = 2


class CheckError(Exception):
    pass


def percent(part, whole):
    """Percentage cut down to 0.1 %, so a failing coverage is never printed as 80.0 %."""
    return f"{1000 * part // whole / 10:.1f}"


def square_microns(area, dbu):
    """Area in um2 rounded up to 0.01, so a sliver of wide metal is never printed as 0.00."""
    hundredths = math.ceil(round(area * dbu * dbu * 100, 6))
    return f"{hundredths / 100:.2f}"


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def load(path):
    if not path:
        raise CheckError("no GDS given (klayout -rd gds=PATH)")
    if not os.path.isfile(path):
        raise CheckError(f"no GDS at {path}")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    return layout


def top_cell(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"no cell {name} in the layout")
        return cell
    tops = layout.top_cells()
    if not tops:
        raise CheckError("the layout has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise CheckError(f"several top cells ({names}), name one with -rd cell=NAME")
    return tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index))


def vss_labels(layout, cell):
    labels = pya.Texts()
    for layer in LABEL_LAYERS:
        index = layout.find_layer(*layer)
        if index is not None:
            labels += pya.Texts(cell.begin_shapes_rec(index))
    return labels.with_text(NET, False)


def judge(number, marker, metal1, labels, name, dbu):
    """Result line and pass flag for one merged IND marker."""
    footprint = pya.Region(marker)
    marker_area = footprint.area()
    covered = metal1 & footprint
    covered_area = covered.area()

    # Shrink the shield by half a strip and one grid step, so only metal wider than a strip is left
    shrink = round((STRIP_WIDTH / 2 + GRID) / dbu)
    wide_area = covered.sized(-shrink, SQUARE_CORNERS).area()

    # Find untied pieces and rings among the Metal1 under the marker
    pieces = list(metal1.overlapping(footprint).each())
    untied = [piece for piece in pieces if labels.interacting(pya.Region(piece)).is_empty()]
    loops = [piece for piece in pieces if piece.holes() > 0]

    # Collect the reasons
    reasons = []
    if covered_area == 0:
        reasons.append("no Metal1 shield under the IND marker")
    elif COVERAGE_DENOMINATOR * covered_area < COVERAGE_NUMERATOR * marker_area:
        reasons.append(f"shield covers {percent(covered_area, marker_area)} % of the footprint, under 80 %")
    if untied:
        untied_area = sum(piece.area() for piece in untied) * dbu**2
        reasons.append(f"{len(untied)} shield pieces not tied to VSS ({untied_area:.1f} um2)")
    if loops:
        reasons.append("closed loop in the shield")
    if wide_area:
        reasons.append(f"shield not slotted ({square_microns(wide_area, dbu)} um2 of Metal1 "
                       f"wider than a {STRIP_WIDTH:.1f} um strip)")

    centre = marker.bbox().center()
    tied = len(pieces) - len(untied)
    tie_text = plural(tied, "shield piece") + " tied to VSS"
    if untied:
        tie_text = f"{tied} of {len(pieces)} shield pieces tied to VSS"
    loop_text = plural(len(loops), "closed loop") if loops else "no closed loop"
    slot_text = ""
    if covered_area:
        slot_text = "not slotted, " if wide_area else "slotted, "
    verdict = "FAIL: " + ", ".join(reasons) if reasons else "pass"
    line = (f"shield check: {name} marker {number} at ({centre.x * dbu:.2f}, {centre.y * dbu:.2f}) um: "
            f"coverage {percent(covered_area, marker_area)} %, {slot_text}{tie_text}, {loop_text}: {verdict}")
    return line, not reasons


def main():
    layout = load(GDS)
    cell = top_cell(layout, CELL)
    dbu = layout.dbu

    # Gather the markers, the shield metal and the labels over the whole hierarchy
    if layout.find_layer(*IND) is None:
        raise CheckError(f"no IND marker layer {IND[0]}/{IND[1]} in {cell.name}")
    markers = flat_region(layout, cell, IND).merged()
    if markers.is_empty():
        raise CheckError(f"no IND marker in {cell.name}")
    metal1 = flat_region(layout, cell, METAL1).merged()
    labels = vss_labels(layout, cell)

    # Judge each marker in a fixed order
    ordered = sorted(markers.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    failures = 0
    for number, marker in enumerate(ordered, start=1):
        line, passed = judge(number, marker, metal1, labels, cell.name, dbu)
        print(line)
        if not passed:
            failures += 1

    count = len(ordered)
    if failures:
        print(f"shield check: FAIL ({failures} of {plural(count, 'spiral')})")
        return 1
    print(f"shield check: pass ({plural(count, 'spiral')})")
    return 0


# A crash under klayout -zz must still end in a failing exit status
try:
    status = main()
except Exception as error:
    print(f"shield check: FAIL: {error}")
    status = 1
sys.stdout.flush()
sys.exit(status)
