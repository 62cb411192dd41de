import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layer_file)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# the foot, the first rows and the lower tap row, at a scale that shows single contacts
layout = view.cellview(0).layout()
top = layout.top_cell()
box = top.dbbox()
view.zoom_box(db.DBox(box.left, box.bottom, box.right, box.bottom + 17.0))
view.save_image_with_options(png, 480, 1200, 1, 1, 0, db.DBox(), False)
