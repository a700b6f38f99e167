"""Layout picture of a drawn cell."""
import os
import sys

import klayout.lay as lay

# Read the arguments: cell name, then width and height in pixels
cell = sys.argv[1] if len(sys.argv) > 1 else "fusra_cgbuf"
width, height = (int(v) for v in sys.argv[2:4]) if len(sys.argv) > 3 else (900, 900)
gds = f"build/gds/{cell}.gds"
png = f"doc/{cell}_layout.png"
if not os.path.exists(gds):
    sys.exit(f"plot: no layout at {gds}, run make layout first")
print(f"plot: reading {gds}")

# Load the cell with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# Write a small picture
# A white background compresses well and keeps the file under 200 kB.
os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image(png, width, height)
size = os.path.getsize(png)
print(f"plot: wrote {png}, {size // 1024} kB")
if size > 200 * 1024:
    sys.exit("plot: image over 200 kB")
