import os
import sys

import klayout.db as db
import klayout.lay as lay

if not os.environ.get("PDK_ROOT"):
    sys.exit("error: PDK_ROOT is not set, so the kit's layer properties cannot be found")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if not os.path.isfile(PROPERTIES):
    sys.exit(f"error: no layer properties at {PROPERTIES}")

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 800, 1300, 0, 0, 0, db.DBox(), False)
