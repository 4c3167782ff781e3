"""PNG of a layout (KLayout LayoutView with the kit's layer properties), for the docs.

  klayout -zz -rd gds=X.gds -rd png=X.png [-rd width=1200] -r igalo/lyrender.py
"""
import os

import pya

import __main__

gds, png = __main__.gds, __main__.png
width = int(getattr(__main__, "width", 1200))
lyp = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
bb = view.active_cellview().cell.dbbox()
height = max(200, int(width * bb.height() / max(bb.width(), 1e-6)))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, width, min(height, 2400))
print(f"wrote {png}")
