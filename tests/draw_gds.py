"""Write a GDS file from a box list: one box a line, "layer datatype x1 y1 x2 y2" in um."""

import sys

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
for line in open(sys.argv[1]):
    fields = line.split("#", 1)[0].split()
    if not fields:
        continue
    layer, datatype = int(fields[0]), int(fields[1])
    x1, y1, x2, y2 = (float(value) for value in fields[2:6])
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[2])
