"""Print the merged shapes of a cell's implant and marker layers, one line each:
LAYER x1 y1 x2 y2 in um."""

import sys

import klayout.db as db

LAYERS = {"NSDM": (93, 44), "PSDM": (94, 20), "HVTP": (78, 44), "NPC": (95, 20), "NWELL": (64, 20)}

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
for name, (layer, datatype) in LAYERS.items():
    index = layout.find_layer(layer, datatype)
    if index is None:
        continue
    for polygon in db.Region(top.begin_shapes_rec(index)).merged().each():
        box = polygon.bbox()
        print(name, *(f"{v * layout.dbu:.3f}" for v in (box.left, box.bottom, box.right, box.top)))
