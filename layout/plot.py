"""Layout picture of a drawn cell."""
import os
import sys

import klayout.lay as lay

# Read the arguments
cell = sys.argv[1] if len(sys.argv) > 1 else "fusra_cgbuf"
gds = f"build/gds/{cell}.gds"
png = sys.argv[2] if len(sys.argv) > 2 else f"doc/{cell}_layout.png"
window = [float(v) for v in sys.argv[3:7]] if len(sys.argv) > 6 else None
print(f"plot: reading {gds}")

# Load the cell with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
if window:
    import klayout.db as db
    view.zoom_box(db.DBox(*window))
else:
    view.zoom_fit()

# Write a small picture
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, 900, 900)
print(f"plot: wrote {png}, {os.path.getsize(png) // 1024} kB")
