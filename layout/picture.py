# Picture of a layout for the user guide

import os
import sys

import pya

GDS = globals().get("gds", "build/gds/classf_driver.gds")
PNG = globals().get("png", "build/gds/classf_driver.png")
SIZE = int(globals().get("size", "900"))

# Layers shown, with their colours: shields, MIM plates and the two top metals
SHOWN = [((8, 0), 0x4060c0, "Metal1"), ((67, 0), 0x40a040, "Metal5"), ((36, 0), 0xc0a000, "MIM"),
         ((126, 0), 0xd04040, "TopMetal1"), ((134, 0), 0xe09020, "TopMetal2"), ((1, 0), 0x20a0a0, "Activ"),
         ((5, 0), 0xc040c0, "GatPoly")]


def main():
    if not os.path.isfile(GDS):
        raise RuntimeError(f"no layout at {GDS}")
    view = pya.LayoutView()
    view.load_layout(GDS, False)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, name in SHOWN:
        node = pya.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(SIZE * box.height() / box.width())
    view.save_image(PNG, SIZE, height)
    print(f"wrote {PNG}: {SIZE} x {height} pixels")


try:
    main()
except Exception as error:
    print(f"picture failed: {error}", file=sys.stderr)
    sys.exit(1)
