import sys

import klayout.db as db

# Magic writes rppd without EXTBlock, which the kit's PCell draws over the
# resistor's pSD and which Magic itself needs to read the resistor back.
if len(sys.argv) != 2:
    sys.exit("usage: $PYTHON_EXE layout/extblock.py GDS")
path = sys.argv[1]

layout = db.Layout()
layout.read(path)
polyres = layout.layer(128, 0)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)

resistors = 0
for cell in layout.each_cell():
    if cell.shapes(polyres).is_empty():
        continue
    cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
    resistors += 1
if resistors == 0:
    sys.exit(f"{path}: no cell with PolyRes")

layout.write(path)
print(f"{path}: EXTBlock added in {resistors} resistor cells")
