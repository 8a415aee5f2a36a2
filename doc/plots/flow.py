# Draws the datasheet's picture of the routed control logic from the GDS that `make flow` builds.
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/flow/results/sky130hd/nepsync_ctrl/base/6_final.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/flow_ctrl.png"
layers = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/sky130hd/sky130hd.lyp")
for path in (gds, layers):
    if not os.path.isfile(path):
        sys.exit(f"flow.py: no {path}")

# VIEW
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)

# Only the top cell's wiring and the cells' outlines, so that the routing shows at this size.
view.min_hier_levels = 0
view.max_hier_levels = 1
view.zoom_fit()

# PICTURE
box = view.active_cellview().cell.dbbox()
side = 600
height = int(side * box.height() / box.width()) if box.width() > 0 else side
view.save_image(png, side, max(200, min(height, 900)))
print(f"{png}: {box.width():.1f} x {box.height():.1f} um")
