import sys

import klayout.db as db

# Magic's GDS leaves EXTBlock (111/0) off rppd, so the body is no resistor for
# the kit's decks. Cover each resistor's poly as the kit's PCell does.

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
marker = layout.layer(128, 0)
extblock = layout.layer(111, 0)

found = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(marker))
    if bodies.is_empty():
        continue
    heads = db.Region(cell.shapes(poly)).interacting(bodies)
    cell.shapes(extblock).insert((heads + bodies).merged().sized(180))
    found += 1

if not found:
    sys.exit("no rppd body in " + path)
layout.write(path)
