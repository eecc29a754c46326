"""Renders a drawn GDS to a small PNG with the kit's layer colours."""

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.save_image(png, int(globals().get("width", 1200)), int(globals().get("height", 500)))
print(f"wrote {png}")
