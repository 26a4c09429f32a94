"""Add EXTBlock (111/0) over every rppd body of a GDS that Magic wrote, which leaves it out."""
import sys

import klayout.db as db

for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    polyres = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
    if polyres.is_empty():
        continue
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    # the body with its contact heads, enclosed by 0.18 um (Rppd.d)
    bodies = (poly + polyres).merged().interacting(polyres)
    top.shapes(layout.layer(111, 0)).insert(bodies.sized(int(round(0.18 / layout.dbu))))
    layout.write(path)
