# ----------------------------------------------------------------------
# picture.py    PNG of a layout, run by klayout -zz -r
# ----------------------------------------------------------------------
import os

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise SystemExit("picture.py: give -rd gds=FILE -rd png=FILE")

properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 600)
