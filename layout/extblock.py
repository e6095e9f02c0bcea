"""Adds EXTBlock (111/0) over every rppd, which Magic leaves out of its GDS."""
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()

# each resistor's body (PolyRes) and its heads (GatPoly), grown by the kit's 0.18 um
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
bodies = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = (poly.interacting(bodies) + bodies).merged().sized(180).merged()
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)
print(f"EXTBlock over {bodies.merged().count()} resistor bodies in {path}")
