# Fusra comparator layout plot
#
# Run with KLayout's Python from the project root:
#   $PYTHON_EXE layout/plot_disc.py [build/gds/fusra_disc.gds] [doc/fusra_disc_layout.png]

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/fusra_disc.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/fusra_disc_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Load the layout with the kit's layer colours
if not os.path.exists(gds):
    sys.exit(f"plot_disc: no layout at {gds}, run make layout first")
print(f"plot_disc: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Keep the file small
# A wide, short image suits the one-row cell, and a white background compresses well.
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, 1600, 420)
size = os.path.getsize(png)
print(f"plot_disc: wrote {png}, {size // 1024} kB")
if size > 200 * 1024:
    sys.exit("plot_disc: image over 200 kB")
