"""PNG of the drawn core for the docs: klayout -zz -r layout/plot_layout.py -rd gds=... -rd png=...

Draws the GDS with the kit's layer colours (sg13g2.lyp), all hierarchy levels, at a fixed size.
"""
import os

import pya

gds = globals().get("gds", "build/gds/popra_rect.gds")
png = globals().get("png", "docs/popra_rect_layout.png")
lyp = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 820)
print(f"wrote {png}")
