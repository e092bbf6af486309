"""Picture of the drawn core for the documentation.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/png.py
    (-rd gds=PATH -rd out=PATH; defaults build/gds/lf_core.gds and doc/lf_core_layout.png;
    -rd width=PIXELS -rd height=PIXELS, defaults 1100 and 1250)
"""

import os

import pya

gds = globals().get("gds") or os.path.join("build", "gds", "lf_core.gds")
out = globals().get("out") or os.path.join("doc", "lf_core_layout.png")
width = int(globals().get("width") or 1100)
height = int(globals().get("height") or 1250)
lyp = os.path.join(os.environ["KLAYOUT_PATH"].split(":")[0], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(out, width, height)
print(f"png.py: wrote {out}")
