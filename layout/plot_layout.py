#------------------------------------------------------------------------------
# plot_layout.py   PNG picture of a drawn cell from its GDS
#------------------------------------------------------------------------------
# klayout -zz -r layout/plot_layout.py -rd gds=build/gds/CELL.gds -rd png=doc/img/layout_CELL.png
import os

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 640

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()

cell_box = view.cellview(0).layout().top_cell().dbbox()

# rulers along the lower and left edges give the cell's size and the picture's scale
gap = 0.04 * max(cell_box.width(), cell_box.height())
for p1, p2 in ((db.DPoint(cell_box.left, cell_box.bottom - gap), db.DPoint(cell_box.right, cell_box.bottom - gap)),
               (db.DPoint(cell_box.left - gap, cell_box.bottom), db.DPoint(cell_box.left - gap, cell_box.top))):
    ruler = lay.Annotation()
    ruler.p1, ruler.p2 = p1, p2
    ruler.style = lay.Annotation.StyleRuler
    view.insert_annotation(ruler)

box = db.DBox(cell_box.left - 8 * gap, cell_box.bottom - 4 * gap, cell_box.right + 2 * gap, cell_box.top + 2 * gap)
height_px = max(160, min(2 * WIDTH_PX, int(WIDTH_PX * box.height() / box.width())))
view.resize(WIDTH_PX, height_px)
view.zoom_box(box)
view.save_image(png, WIDTH_PX, height_px)
