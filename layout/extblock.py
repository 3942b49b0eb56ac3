"""Add EXTBlock over the body of every rppd that Magic wrote, in place."""

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
marker = layout.layer(128, 0)
block = layout.layer(111, 0)

for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    # Poly and marker grown by 0.18 um; over the guard ring too, its contacts would read as resistor contacts
    body = db.Region(cell.begin_shapes_rec(poly)) + db.Region(cell.begin_shapes_rec(marker))
    cell.shapes(block).insert(body.merged().sized(180))

layout.write(path)
