import sys

import klayout.db as db

# Magic writes rppd and rhigh without EXTBlock, which the kit's PCells draw
# over the resistor's pSD and which Magic itself needs to read the resistor
# back. It also writes rhigh without the nSD that the kit's rhigh PCell draws
# on exactly the pSD area, and without which rhigh reads back as rppd. Magic
# names each resistor cell after its device, so rhigh cells are found by name.
if len(sys.argv) != 2:
    sys.exit("usage: $PYTHON_EXE layout/extblock.py GDS")
path = sys.argv[1]

layout = db.Layout()
layout.read(path)
polyres = layout.layer(128, 0)
psd = layout.layer(14, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)

resistors = 0
high = 0
for cell in layout.each_cell():
    if cell.shapes(polyres).is_empty():
        continue
    area = db.Region(cell.shapes(psd)).merged()
    cell.shapes(extblock).insert(area)
    if cell.name.startswith("rhigh"):
        cell.shapes(nsd).insert(area)
        high += 1
    resistors += 1
if resistors == 0:
    sys.exit(f"{path}: no cell with PolyRes")

layout.write(path)
print(f"{path}: EXTBlock added in {resistors} resistor cells, nSD in {high} rhigh cells")
