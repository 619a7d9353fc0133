# Generates doc/CELL_layout.png from a drawn cell's GDS (make layout-png).
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = 1000
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.box()
view.save_image(png, width, int(width * box.height() / box.width()))
