import os

import pya

gds = globals().get("gds", "build/gds/fe_core.gds")
png = globals().get("png", "doc/fe_core_layout.png")
properties = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 420)
