#------------------------------------------------------------------------------
# lu_case.py   Small layouts for the tests of layout/lu_check.py
#------------------------------------------------------------------------------
# klayout -zz -r tests/cases/lu_case.py -rd dir=DIR -rd cases="NAME=LAYER:x1,y1,x2,y2+... ..."
# writes DIR/NAME.gds with top cell NAME for each case. LAYER is Activ, pSD or NWell; coordinates
# in um; shapes are drawn in the order given.
import os

import pya

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0)}

for case in cases.split():  # noqa: F821 (set by klayout -rd)
    name, shapes = case.split("=")
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for item in shapes.split("+"):
        layer, coords = item.split(":")
        x1, y1, x2, y2 = (float(v) for v in coords.split(","))
        top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(dir, f"{name}.gds"))  # noqa: F821 (set by klayout -rd)
