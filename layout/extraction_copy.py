# Copies of the driver layout for its own extraction

import json
import os
import sys

import pya

# Paths come from klayout -rd
GDS = globals().get("gds", "build/gds/classf_driver.gds")
OUT = globals().get("out", "build/extracted/classf_driver")

TOP = "classf_driver"
CORE = "classf_core"
SPIRAL = "spiral_"
PCELL = "inductor2"
MIM = (36, 0)
WIRING = {"Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
PLATES = {"top": (126, 0), "bottom": (67, 0)}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25
IND = (27, 0)
CORE_PINS = ("RF_IN", "DRAIN", "VDD", "EN", "VSS")


def um_box(box):
    return [round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)]


def texts(layout, cell, wanted=None):
    """(text, layer, datatype, point in um) of the cell's own texts on pin layers."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != PIN_DATATYPE:
            continue
        for shape in cell.shapes(index).each(pya.Shapes.STexts):
            if wanted is None or shape.text_string in wanted:
                point = pya.DPoint(0, 0) + shape.dtext.trans.disp
                found.append((shape.text_string, info.layer, info.datatype, point))
    return found


def clear_texts(layout, cell):
    for index in layout.layer_indexes():
        cell.shapes(index).clear(pya.Shapes.STexts)


def main():
    if not os.path.isfile(GDS):
        raise RuntimeError(f"no layout at {GDS}")
    layout = pya.Layout()
    layout.read(GDS)
    top = layout.cell(TOP)
    if top is None:
        raise RuntimeError(f"{GDS} holds no cell {TOP}")
    os.makedirs(OUT, exist_ok=True)

    # Terminals: spiral leads, core pins and MIM plates, in the top cell's coordinates
    pads, core_pins, mims, spirals, core_at = [], [], [], [], None
    for instance in top.each_inst():
        child = instance.cell
        trans = instance.dcplx_trans
        if child.name.startswith(SPIRAL):
            role = child.name[len(SPIRAL):].upper()

            # Orientation and position, for the coupling estimate
            origin = trans * pya.DPoint(0, 0)
            along_x, along_y = trans * pya.DPoint(1, 0) - origin, trans * pya.DPoint(0, 1) - origin
            spirals.append({"role": role, "cell": child.name,
                            "matrix": [[round(along_x.x, 9), round(along_y.x, 9)], [round(along_x.y, 9), round(along_y.y, 9)]],
                            "shift": [round(origin.x, 4), round(origin.y, 4)]})
            for text, layer, _, point in texts(layout, child, ("LA", "LB")):
                end = trans * point
                pads.append({"name": f"{role}_{text}", "role": role, "end": text, "layer": layer,
                             "point": [round(end.x, 4), round(end.y, 4)]})
        elif child.name == CORE:
            core_at = trans
            for text, layer, _, point in texts(layout, child, CORE_PINS):
                end = trans * point
                core_pins.append({"name": text, "layer": layer, "point": [round(end.x, 4), round(end.y, 4)]})
        elif not child.dbbox_per_layer(layout.layer(*MIM)).empty():
            mim = child.dbbox_per_layer(layout.layer(*MIM))
            plates = {}
            for side, spec in PLATES.items():
                index = layout.find_layer(*spec)
                box = child.dbbox_per_layer(index).transformed(trans) if index is not None else pya.DBox()
                if box.empty():
                    raise RuntimeError(f"the MIM {child.name} draws no {side} plate")
                plates[side] = um_box(box)
            mims.append({"cell": child.name, "w": round(mim.width(), 4), "l": round(mim.height(), 4), **plates})
    if core_at is None:
        raise RuntimeError(f"{TOP} places no {CORE}")
    if len(pads) != 8:
        raise RuntimeError(f"{TOP} shows {len(pads)} spiral leads, not 8")

    # Top cell's own wiring on the upper metals
    boxes = []
    for name, spec in WIRING.items():
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for shape in top.shapes(index).each(pya.Shapes.SBoxes | pya.Shapes.SPolygons | pya.Shapes.SPaths):
            box = shape.dbbox()
            if shape.is_polygon() and not shape.polygon.is_box():
                raise RuntimeError(f"{name} holds a polygon that is no box at {box}")
            boxes.append({"layer": name, "box": um_box(box)})
    labels = [{"name": text, "layer": layer, "point": [round(point.x, 4), round(point.y, 4)]}
              for text, layer, _, point in texts(layout, top)]

    # Core alone, flat, with only its own pin texts
    core_layout = pya.Layout()
    core_layout.read(GDS)
    core = core_layout.cell(CORE)
    core_layout.delete_cell(core_layout.cell(TOP).cell_index())
    for cell in core_layout.each_cell():
        if cell.cell_index() != core.cell_index():
            clear_texts(core_layout, cell)
    core.flatten(True)
    for cell in [cell for cell in core_layout.top_cells() if cell.cell_index() != core.cell_index()]:
        core_layout.delete_cell_rec(cell.cell_index())
    core_layout.write(os.path.join(OUT, "core_flat.gds"))

    # Top without the core and without the spirals' own metal, the lead ends labelled apart
    for cell in layout.each_cell():
        if cell.name.startswith(PCELL):
            cell.clear()
        if cell.cell_index() != top.cell_index():
            clear_texts(layout, cell)
    for instance in list(top.each_inst()):
        if instance.cell.name == CORE:
            instance.delete()
    top.flatten(True)
    clear_texts(layout, top)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == IND or info.datatype == TEXT_DATATYPE:
            top.shapes(index).clear()
    for label in labels + pads + [{**pin, "name": f"core_{pin['name']}"} for pin in core_pins]:
        index = layout.layer(label["layer"], PIN_DATATYPE)
        top.shapes(index).insert(pya.DText(label["name"], *label["point"]))
    for cell in [cell for cell in layout.top_cells() if cell.cell_index() != top.cell_index()]:
        layout.delete_cell_rec(cell.cell_index())
    top.name = "driver_top"
    layout.write(os.path.join(OUT, "top_flat.gds"))

    path = os.path.join(OUT, "geometry.json")
    with open(path, "w") as out:
        json.dump({"gds": GDS, "pads": pads, "spirals": spirals, "core_pins": core_pins, "mims": mims, "labels": labels,
                   "boxes": boxes}, out, indent=1)
    print(f"wrote {OUT}: core_flat.gds, top_flat.gds and geometry.json with {len(boxes)} wiring boxes, "
          f"{len(mims)} MIMs and {len(pads)} spiral leads")


try:
    main()
except Exception as error:
    print(f"extraction copy failed: {error}", file=sys.stderr)
    sys.exit(1)
