"""Add EXTBlock over every rppd that Magic wrote."""
import sys

import klayout.db as db

RESISTOR = (128, 0)
SALBLOCK = (28, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
index = {key: layout.layer(*key) for key in (RESISTOR, SALBLOCK, GATPOLY, EXTBLOCK)}

added = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(index[RESISTOR]))
    if bodies.is_empty():
        continue
    salblock = db.Region(cell.shapes(index[SALBLOCK]))
    poly = db.Region(cell.shapes(index[GATPOLY]))

    # cover the body, its SalBlock and both contact heads
    for body in bodies.each_merged():
        piece = db.Region(body)
        reach = piece.sized(10)
        cover = piece + salblock.interacting(reach) + poly.interacting(reach)
        cell.shapes(index[EXTBLOCK]).insert(cover.bbox())
        added += 1

    # merge the new shapes with any drawn before
    merged = db.Region(cell.shapes(index[EXTBLOCK])).merged()
    cell.shapes(index[EXTBLOCK]).clear()
    cell.shapes(index[EXTBLOCK]).insert(merged)

layout.write(path)
print(f"add_extblock: {added} resistor bodies covered in {path}")
