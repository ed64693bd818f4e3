#------------------------------------------------------------------------------
# ilorcn_core.py   Assembled analog core: drawn cells placed and wired
#------------------------------------------------------------------------------
# Coordinates are um, the origin at the core's lower left corner. The drawn cells are read from
# their GDS (make layout), flattened into one cell each with their port labels removed, and
# placed; the wires between them are drawn here by hand, net by net, from the cells' port
# labels. Run as: klayout -zz -r layout/ilorcn_core.py -rd gds=build/gds -rd out=FILE
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

LABEL_LAYER = {lay: name for name, (lay, _) in draw.LAYERS.items()}
STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

c = draw.Cell("ilorcn_core")


class Leaf:
    """A drawn cell flattened into the core, with its port labels kept as points."""

    def __init__(self, name, x, y, rot=0, mirror=False):
        src = db.Layout()
        src.read(os.path.join(gds, f"{name}.gds"))
        top = src.top_cell()
        self.ports = {}
        for li in src.layer_indexes():
            info = src.get_info(li)
            if info.datatype != draw.LABEL_DT:
                continue
            for shape in top.shapes(li).each():
                if shape.is_text():
                    text = shape.text
                    self.ports.setdefault(text.string, []).append(
                        (LABEL_LAYER[info.layer], text.x * src.dbu, text.y * src.dbu))
            top.shapes(li).clear()
        box = top.dbbox()
        cell = c.ly.create_cell(name)
        cell.copy_tree(top)
        cell.flatten(True)
        # placed so that the rotated outline's lower left corner lands on (x, y)
        turn = db.DCplxTrans(1.0, rot, mirror, 0, 0)
        moved = box.transformed(turn)
        self.trans = db.DCplxTrans(1.0, rot, mirror, x - moved.left, y - moved.bottom)
        c.top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.box = box.transformed(self.trans)

    def port(self, name, k=0):
        """(layer, x, y) of port NAME in core coordinates."""
        layer, x, y = self.ports[name][k]
        p = self.trans * db.DPoint(x, y)
        return layer, p.x, p.y


def stack(bottom, top, x, y, cols=2, rows=2):
    """Via stack between two layers, either order."""
    a, b = sorted((bottom, top), key=STACK.index)
    if a != b:
        c.via(a, b, x, y, cols=cols, rows=rows)


def wire(layer, points, width):
    """Manhattan wire on one layer through POINTS."""
    h = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        c.rect(layer, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def route(segments, width=0.6):
    """Wire from a port through (layer, points) legs, with via stacks at the layer changes.

    SEGMENTS is [(layer, [points])...]; each leg starts where the last ended. A port (a
    (layer, x, y) tuple) may stand as the first point of the first leg and the last point of
    the last leg; it is stacked up or down to the leg's layer there.
    """
    previous = None
    for k, (layer, points) in enumerate(segments):
        pts = []
        for p in points:
            if len(p) == 3:
                port_layer, x, y = p
                stack(port_layer, layer, x, y)
                pts.append((x, y))
            else:
                pts.append(p)
        if previous is not None:
            player, (px, py) = previous
            if (px, py) != pts[0]:
                pts.insert(0, (px, py))
            stack(player, layer, px, py)
        wire(layer, pts, width)
        previous = (layer, pts[-1])


def pin(layer, name, x, y, w=2.0, h=2.0):
    """A core pin: a pad on LAYER with its label."""
    c.rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    c.label(layer, name, x, y)


# ==============================================================================
# Floorplan
# ==============================================================================
# Bottom band, left to right: power switches, bias reference, tail cell. Top band: the LNA and
# the quad, whose coil ports face the top edge where the transformer lands.
pwr = Leaf("ilorcn_pwr", 2.0, 2.0)
bias = Leaf("ilorcn_bias_ref", pwr.box.right + 8.0, 2.0)
mixio = Leaf("ilorcn_mixio", bias.box.right + 8.0, 2.0)
TOP_Y = max(bias.box.top, mixio.box.top) + 12.0
lna = Leaf("ilorcn_lna", 2.0, TOP_Y)
quad = Leaf("ilorcn_quad", lna.box.right + 14.0, TOP_Y)

for leaf in (pwr, bias, mixio, lna, quad):
    print(leaf.box, {n: [tuple(round(v, 2) if isinstance(v, float) else v for v in leaf.port(n, k)) for k in range(len(p))] for n, p in leaf.ports.items()})

c.write(out)
