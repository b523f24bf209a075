import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, cell, png = sys.argv[1:4]
size = int(sys.argv[4]) if len(sys.argv) > 4 else 800

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds)
properties = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.exists(properties):
    sys.exit(f"plot_layout: no layer properties at {properties}")
view.load_layer_props(properties)

layout = view.cellview(index).layout()
view.cellview(index).cell = layout.cell(cell)
view.max_hier()
view.zoom_fit()

# the long side gets the requested size, so tall cells keep their shape
box = layout.cell(cell).dbbox()
width, height = (size, max(1, round(size * box.height() / box.width()))) if box.width() >= box.height() \
    else (max(1, round(size * box.width() / box.height())), size)
view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
