"""Add EXTBlock (111/0) over every rppd body in a GDS written by Magic, which leaves it out."""
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
salblock = layout.layer(28, 0)
poly = layout.layer(5, 0)
extblock = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd_"):
        continue
    # poly and salicide block of the resistor, 0.2 um beyond (Rppd.d); the guard ring's
    # contacts must stay outside, or Rppd.c takes them for the resistor's
    body = db.Region(cell.begin_shapes_rec(poly)) + db.Region(cell.begin_shapes_rec(salblock))
    cell.shapes(extblock).insert(body.bbox().enlarged(200, 200))
    count += 1
if count == 0:
    sys.exit("no rppd cell in " + sys.argv[1])
layout.write(sys.argv[1])
print("EXTBlock added to %d rppd cell(s)" % count)
