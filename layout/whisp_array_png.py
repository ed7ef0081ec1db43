import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# the lower left corner: tie row, dummy ring and the first real cells
top = view.active_cellview().layout().top_cell()
box = top.dbbox()
view.zoom_box(db.DBox(box.left, box.bottom, box.left + 12.0, box.bottom + 6.0))
view.save_image(png, 1000, 500)
