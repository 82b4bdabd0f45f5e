# draws doc/vga_core_layout.png from the built gds (make picture)
import os

import pya

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# the whole cell with a small margin, 1600 pixels wide
cell = view.active_cellview().cell.dbbox().enlarged(2, 2)
view.zoom_box(cell)
view.save_image(png, 1600, round(1600 * cell.height() / cell.width()))
