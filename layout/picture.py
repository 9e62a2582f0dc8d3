import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) not in (3, 7):
    sys.exit("usage: $PYTHON_EXE layout/picture.py GDS PNG [LEFT BOTTOM RIGHT TOP]")
gds, png = sys.argv[1:3]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
if len(sys.argv) == 7:
    left, bottom, right, top = (float(value) for value in sys.argv[3:7])
    box = db.DBox(left, bottom, right, top)
else:
    box = view.active_cellview().layout().top_cell().dbbox()
view.zoom_box(box)

# the cell's own aspect, at most 640 wide and 900 high
scale = min(640 / box.width(), 900 / box.height())
view.save_image(png, round(box.width() * scale), round(box.height() * scale))
