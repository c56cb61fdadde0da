# generates doc/CELL_layout.png from build/layout/CELL.gds; run with $PYTHON_EXE and the cell name
import os
import sys

import klayout.lay as lay

if len(sys.argv) != 2:
    sys.exit("usage: plot_layout.py CELL")
GDS = f"build/layout/{sys.argv[1]}.gds"
PNG = f"doc/{sys.argv[1]}_layout.png"
WIDTH = 760

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.exists(properties):
    sys.exit(f"{properties}: no layer properties")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

box = view.box()
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(PNG, WIDTH, height, 0, 1, 0, box, False)
print(f"wrote {PNG}, {os.path.getsize(PNG) // 1024} kB")
