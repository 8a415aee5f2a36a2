# Draws the datasheet's picture of the ring cell from the GDS that `make layout` builds.
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ring.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/layout_ring.png"
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
for path in (gds, layers):
    if not os.path.isfile(path):
        sys.exit(f"layout.py: no {path}")

# VIEW
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# PICTURE
# The cell is wider than tall, so the picture keeps its aspect and stays small.
box = view.active_cellview().cell.dbbox()
width = 900
height = max(200, int(width * box.height() / box.width())) if box.width() > 0 else 600
view.save_image(png, width, min(height, 900))
print(f"{png}: {box.width():.1f} x {box.height():.1f} um")
