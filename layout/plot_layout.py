"""PNG of the drawn core for the docs: klayout -zz -r layout/plot_layout.py -rd gds=... -rd png=...

Draws the GDS with the kit's layer colours (sg13g2.lyp), all hierarchy levels, 900 px on its longer side.
"""
import os

import pya

gds = globals().get("gds", "build/gds/popra_rect.gds")
png = globals().get("png", "doc/popra_rect_layout.png")
lyp = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
# 900 px on the longer side, the other side in proportion to the cell
box = view.cellview(0).layout().top_cell().dbbox()
scale = 900 / max(box.width(), box.height())
view.save_image(png, round(box.width() * scale) + 20, round(box.height() * scale) + 20)
print(f"wrote {png}")
