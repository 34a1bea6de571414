import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
psd, polyres = layout.layer(*PSD), layout.layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)

for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    # The block follows the resistor's own pSD, so it keeps clear of every other implant.
    cover = db.Region(cell.shapes(psd)).interacting(bodies).merged()
    cell.shapes(extblock).insert(cover)

layout.write(target)
