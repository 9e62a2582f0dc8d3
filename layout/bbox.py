import sys

import klayout.db as db

# bounding box of each drawn cell, in the form that tools/area.tcl --drawn reads
if len(sys.argv) < 2:
    sys.exit("usage: $PYTHON_EXE layout/bbox.py GDS...")
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    box = top.dbbox()
    print(f"{top.name}: {box.width() * box.height():.0f} um2 ({box.width():.1f} um x {box.height():.1f} um)")
