"""Add EXTBlock and nSD over rhigh resistors, which Magic leaves out of its GDS."""

import sys

import klayout.db as db

POLY, POLYRES, NSD, EXTBLOCK = (5, 0), (128, 0), (7, 0), (111, 0)

# match the pSD that Magic draws around an rhigh: its poly grown by 0.18 um
GROW_UM = 0.18
MERGE_UM = 0.155

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
units = round(GROW_UM / layout.dbu)
merge = round(MERGE_UM / layout.dbu)

body = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
resistors = (poly.interacting(body) + body).merged()
cover = resistors.sized(units).sized(merge).sized(-merge)
for layer in (NSD, EXTBLOCK):
    top.shapes(layout.layer(*layer)).insert(cover)
layout.write(path)
print(f"rhigh_layers: {body.count()} resistor bodies in {path}")
