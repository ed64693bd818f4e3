#------------------------------------------------------------------------------
# plot_layout.py   PNG picture of a drawn cell from its GDS
#------------------------------------------------------------------------------
# klayout -zz -r layout/plot_layout.py -rd gds=build/gds/CELL.gds -rd png=doc/img/layout_CELL.png
import os

import klayout.lay as lay

WIDTH_PX = 640

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()

box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
height_px = max(160, min(2 * WIDTH_PX, int(WIDTH_PX * box.height() / box.width())))
view.resize(WIDTH_PX, height_px)
view.zoom_box(box)
view.save_image(png, WIDTH_PX, height_px)
