# core layout plot

# Generates doc/core_layout.png from build/layout/core.gds:
#   klayout -zz -r layout/core_png.py

import os
import sys

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "core.gds")
png = os.path.join(root, "doc", "core_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

if not os.path.isfile(gds):
    sys.exit(f"{gds} is missing: run make layout first")

# open the layout with the kit's layer colours
print(f"reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, 0)
if os.path.isfile(layers):
    view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# write a small image, the layout's aspect kept
box = view.active_cellview().cell.dbbox()
height = 1000
width = max(200, int(height * box.width() / box.height()))
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height}, {os.path.getsize(png) // 1024} kB)")
