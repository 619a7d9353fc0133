# Generates doc/pga_fine_layout.png from the GDS; rerun with make layout-png.
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
window = [float(v) for v in sys.argv[4].split(",")] if len(sys.argv) > 4 else None

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(sys.argv[5] if len(sys.argv) > 5 else
                      "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
if window:
    view.zoom_box(db.DBox(*window))
else:
    view.zoom_fit()
box = view.box()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
