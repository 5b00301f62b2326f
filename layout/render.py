"""Column layout picture"""

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/column.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/column_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Load the column with the kit's layer colours
if not os.path.isfile(gds):
    sys.exit(f"render: {gds} is missing, run make layout first")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Save a small picture, tall like the column
box = view.active_cellview().cell.dbbox()
height = 900
width = max(200, int(height * box.width() / box.height()))
view.save_image(png, width, height)
print(f"render: wrote {png} ({width} x {height})")
