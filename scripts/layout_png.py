"""Picture of a GDS with the kit's layer colours, for the docs (run by klayout -zz -r)."""

import os

import pya

# gds and png come from klayout's -rd options
view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(png, 900, 700)
