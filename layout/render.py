# Renders a layout to PNG with the kit's layer colours, under `klayout -zz -rd gds=.. -rd png=..`.
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.bbox()
width = 1800
view.save_image(png, width, max(200, int(width * box.height() / box.width())))
