"""Adds what Magic leaves out of the core's GDS: EXTBlock (111/0) over each rppd, as the kit's PCell draws it."""
import sys

import klayout.db as db

POLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
top.flatten(True)
um = lambda value: round(value / layout.dbu)
poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
res = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
# body and heads of each resistor, 0.18 um around, gaps closed as Magic closes them
block = (poly.interacting(res) + res).merged().sized(um(0.18)).sized(um(0.155)).sized(-um(0.155))
top.shapes(layout.layer(*EXTBLOCK)).insert(block)
layout.write(sys.argv[2])
print(f"{block.count()} EXTBlock shapes over {res.count()} rppd bodies")
