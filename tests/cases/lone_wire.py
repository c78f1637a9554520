# Lone TopMetal2 wire over the substrate, 4 um by 500 um, with a tie

import pya

OUT = globals().get("out", "lone_wire.gds")

layout = pya.Layout()
layout.dbu = 0.001
cell = layout.create_cell("lone_wire")

# Draw the wire and label it A
metal = layout.layer(134, 0)
cell.shapes(metal).insert(pya.DBox(0, 0, 500, 4))
cell.shapes(layout.layer(134, 2)).insert(pya.DBox(0, 0, 2, 4))
cell.shapes(layout.layer(134, 2)).insert(pya.DText("A", 1, 2))

# Tie the substrate far from the wire and label it VSS
for spec in ((1, 0), (40, 0), (8, 0)):
    cell.shapes(layout.layer(*spec)).insert(pya.DBox(0, -100, 10, -99))
cell.shapes(layout.layer(14, 0)).insert(pya.DBox(-0.03, -100.03, 10.03, -98.97))
for index in range(20):
    x = 0.2 + index * 0.4
    cell.shapes(layout.layer(6, 0)).insert(pya.DBox(x, -99.58, x + 0.16, -99.42))
cell.shapes(layout.layer(8, 2)).insert(pya.DText("VSS", 5, -99.5))
layout.write(OUT)
print(f"wrote {OUT}")
