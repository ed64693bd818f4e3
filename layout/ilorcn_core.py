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
        # the PCell's inner pads of a one-cut stack are under the metals' least area
        for layer in STACK[STACK.index(a) + 1:STACK.index(b)]:
            if layer.startswith("Metal") and layer != "Metal1":
                c.rect(layer, x - 0.22, y - 0.22, x + 0.22, y + 0.22)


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
# Bottom band, left to right: power switches, bias reference, tail cell, over a Metal1 VSS rail.
# Top band: the LNA and the quad, whose coil ports face the top edge where the transformer
# lands. Between the bands runs the TopMetal1 VSS line; the VDD line runs on Metal4.
RAIL = 3.0
pwr = Leaf("ilorcn_pwr", 6.0, RAIL + 1.0)
bias = Leaf("ilorcn_bias_ref", pwr.box.right + 8.0, RAIL + 1.0)
mixio = Leaf("ilorcn_mixio", bias.box.right + 8.0, RAIL + 1.0)
CHANNEL = max(pwr.box.top, bias.box.top, mixio.box.top)
RUN = {"G": CHANNEL + 1.0, "VBN": CHANNEL + 1.8, "IBN": CHANNEL + 2.6}
VDD_Y = CHANNEL + 4.0
VSS_Y = (CHANNEL + 5.5, CHANNEL + 8.5)
S_Y = CHANNEL + 10.0
TOP_Y = CHANNEL + 12.0
lna = Leaf("ilorcn_lna", 6.0, TOP_Y)
quad = Leaf("ilorcn_quad", lna.box.right + 14.0, TOP_Y)
WIDTH = mixio.box.right + 8.0
HEIGHT = max(lna.box.top, quad.box.top) + 8.0
EDGE_X = WIDTH - 1.0


def at(leaf, name, k=0):
    _, x, y = leaf.port(name, k)
    return x, y


def layer_of(leaf, name, k=0):
    return leaf.port(name, k)[0]


W = 0.5          # signal wires, Metal2 to Metal5
WT = 2.0         # TopMetal1

# ==============================================================================
# VSS: Metal1 rail under the bottom band, TopMetal1 line between the bands
# ==============================================================================
c.rect("Metal1", 0.0, 0.0, WIDTH, RAIL)
for leaf in (pwr, bias, mixio):
    c.rect("Metal1", leaf.box.left + 0.5, RAIL - 0.5, leaf.box.right - 0.5, leaf.box.bottom + 0.6)
c.rect("TopMetal1", 0.5, 0.5, 2.5, VSS_Y[1])
c.rect("TopMetal1", 0.5, VSS_Y[0], quad.box.right, VSS_Y[1])
stack("Metal1", "TopMetal1", 1.5, RAIL / 2, cols=2, rows=4)
c.label("Metal1", "VSS", WIDTH / 2, RAIL / 2)
# the quad's substrate ring, bottom side
x, _ = at(quad, "VSS")
qy = quad.box.bottom + 0.5
stack("Metal1", "TopMetal1", x, qy, cols=4, rows=2)
c.rect("TopMetal1", x - WT / 2, VSS_Y[0], x + WT / 2, qy + 1.0)

# ==============================================================================
# Wires between the cells: Metal4 runs across, Metal5 up and down
# ==============================================================================
# Metal5 keeps off the MIM plates of the power switches, the bias and the LNA.
def down(layer, x, y, cols=1, rows=1):
    """From a port's layer to Metal5 (or Metal4) at (x, y)."""
    stack(layer, "Metal5", x, y, cols=cols, rows=rows)


def path(points, first="Metal5"):
    """Alternating legs, FIRST then the other of Metal5 and Metal4, via stacks at the bends."""
    layer = first
    for a, b in zip(points, points[1:]):
        wire(layer, [a, b], W)
        other = "Metal4" if layer == "Metal5" else "Metal5"
        if b != points[-1]:
            stack(layer, other, b[0], b[1], cols=1, rows=1)
        layer = other


# ---- VDD: a Metal4 line between the bands, to the transformer's VDD pin at the top edge
x, y = at(pwr, "VDD")
PWR_VDD = (pwr.box.right - 4.0, y)
MIX_VDD = (at(mixio, "VDD")[0], mixio.box.top - 13.6)
QUAD_VDD = at(quad, "VDD")
for px_, py_ in (PWR_VDD, MIX_VDD, QUAD_VDD):
    down("Metal1", px_, py_, cols=1, rows=2)
    wire("Metal5", [(px_, py_), (px_, VDD_Y)], W)
    stack("Metal5", "Metal4", px_, VDD_Y, cols=1, rows=2)
wire("Metal4", [(PWR_VDD[0], VDD_Y), (MIX_VDD[0], VDD_Y)], 1.0)
VDD_RISER_X = quad.box.left - 0.7
stack("Metal4", "Metal5", VDD_RISER_X, VDD_Y, cols=1, rows=2)
VDD_PIN = (quad.box.left + 2.4, HEIGHT - 1.5)
wire("Metal5", [(VDD_RISER_X, VDD_Y), (VDD_RISER_X, VDD_PIN[1])], 1.0)
stack("Metal5", "Metal4", VDD_RISER_X, VDD_PIN[1], cols=1, rows=2)
wire("Metal4", [(VDD_RISER_X, VDD_PIN[1]), VDD_PIN], 1.0)
stack("Metal4", "TopMetal1", VDD_PIN[0], VDD_PIN[1], cols=2, rows=2)
pin("TopMetal1", "VDD", VDD_PIN[0], VDD_PIN[1], w=2.0, h=2.0)

# ---- power switches: their right-edge tracks carried on to a column each
cols = {"VBP": 2.0, "VBPR": 4.0, "VBN": 6.0, "G": 7.5}
px = {}
for net, dx in cols.items():
    x, y = at(pwr, net)
    px[net] = (pwr.box.right + dx, y)
    wire("Metal2", [(x, y), px[net]], 0.2)
    down("Metal2", *px[net])

# VBP: across the bias to the tail cell's VBP line
vbp_end = at(mixio, "VBP")
path([px["VBP"], (px["VBP"][0], vbp_end[1]), vbp_end])
stack("Metal4", "Metal2", vbp_end[0], vbp_end[1], cols=1, rows=1)

# PD and PDB: up from the switches' foot, across to the bias trunks
for net, y_run in (("PD", bias.box.bottom + 10.0), ("PDB", bias.box.bottom + 11.0)):
    x, y = at(pwr, net)
    tx, _ = at(bias, net)
    down("Metal3", x, y)
    path([(x, y), (x, y_run), (tx, y_run)])
    stack("Metal4", "Metal3", tx, y_run, cols=1, rows=1)

# VBPR: the switches' filter input, the amplifier's output trunk and the VBPR pin
tx, ty = at(bias, "VBPR")
VBPR_PIN_X = bias.box.right + 5.0
path([px["VBPR"], (px["VBPR"][0], ty), (VBPR_PIN_X, ty), (VBPR_PIN_X, 1.0)])
stack("Metal4", "Metal3", tx, ty, cols=1, rows=1)
pin("Metal5", "VBPR", VBPR_PIN_X, 1.0, w=0.8, h=1.6)

# GR: MR's gate, up out of the tail cell and down to its pin beside VBPR's
x, y = at(mixio, "GR")
GR_PIN_X = VBPR_PIN_X + 1.5
down("Metal3", x, y)
path([(x, y), (x, mixio.box.top + 2.0), (GR_PIN_X, mixio.box.top + 2.0), (GR_PIN_X, 1.0)])
pin("Metal5", "GR", GR_PIN_X, 1.0, w=0.8, h=1.6)

# X: the amplifier's input to MR's drain
x, y = at(bias, "X")
x_stub = x + 2.5
wire("Metal2", [(x, y), (x_stub, y)], 0.2)
stack("Metal2", "Metal4", x_stub, y, cols=1, rows=1)
mx, my = at(mixio, "X")
X_COL = bias.box.right + 3.5
path([(x_stub, y), (X_COL, y), (X_COL, my)], first="Metal4")
stack("Metal5", "Metal2", X_COL, my, cols=1, rows=1)
wire("Metal2", [(X_COL, my), (mixio.port("X")[1] - 8.0, my)], 0.3)

# VDDB and VDDSU: the bias's own supply pins, down to the bottom edge
for net, pin_net in (("VDD", "VDDB"), ("VDDSU", "VDDSU")):
    x, _ = at(bias, net)
    y = bias.box.bottom + 7.0
    down("Metal3", x, y)
    wire("Metal5", [(x, y), (x, 1.0)], W)
    pin("Metal5", pin_net, x, 1.0, w=0.8, h=1.6)

# enables: down to the bottom edge
for net in ("EN_PD", "EN_FC"):
    x, y = at(pwr, net)
    wire("Metal3", [(x, y), (x, 1.0)], 0.3)
    pin("Metal3", net, x, 1.0, w=0.3, h=1.6)

# ==============================================================================
# Quad and tail cell to the coils and the IF pins
# ==============================================================================
# SA and SB: left out of the quad, up on TopMetal1 to the transformer's secondary
for net, dx in (("SA", 3.0), ("SB", 7.0)):
    x, y = at(quad, net)
    rx = quad.box.left - dx
    wire("Metal2", [(x, y), (rx, y)], 0.6)
    stack("Metal2", "TopMetal1", rx, y, cols=2, rows=2)
    wire("TopMetal1", [(rx, y), (rx, HEIGHT - 1.0)], WT)
    pin("TopMetal1", net, rx, HEIGHT - 1.0, w=WT, h=2.0)

# CT: up from Cct's strap to the top edge
# The riser keeps TopMetal1's notch space from Cct's top plate beside it.
x, y = at(mixio, "CT")
x -= 0.8
wire("TopMetal1", [(x, y), (x, HEIGHT - 1.0)], WT)
pin("TopMetal1", "CT", x, HEIGHT - 1.0, w=WT, h=2.0)

# LO: from the trunks over the quad's well to the right edge
for net, dy in (("LOP", 10.0), ("LON", -10.0)):
    x, y = at(quad, net)
    stack("Metal3", "Metal4", x, y + dy, cols=1, rows=2)
    wire("Metal4", [(x, y + dy), (EDGE_X, y + dy)], 0.6)
    pin("Metal4", net, EDGE_X, y + dy, w=1.0, h=1.0)

# quad IF lines: right, then down the right side to their pins beside the loads'
for net, pin_net, dx, drop in (("IFP", "QIFP", 2.5, 4.0), ("IFN", "QIFN", 1.5, 2.5)):
    x, y = at(quad, net)
    vx = mixio.box.right + dx
    wire("Metal2", [(x, y), (vx, y)], 0.6)
    stack("Metal2", "Metal3", vx, y, cols=1, rows=2)
    _, ly = at(mixio, "IFP")
    wire("Metal3", [(vx, y), (vx, ly + drop), (EDGE_X, ly + drop)], W)
    pin("Metal3", pin_net, EDGE_X, ly + drop, w=1.0, h=0.5)

# the loads' IF tracks out to the right edge
for net in ("IFP", "IFN"):
    x, y = at(mixio, net)
    wire("Metal2", [(x, y), (EDGE_X, y)], 0.5)
    pin("Metal2", net, EDGE_X, y, w=1.0, h=0.5)

# ---- inner nets that the benches set or probe, labelled by their names in the extracted core
for net in ("VN", "VP"):
    layer, x, y = bias.port(net)
    c.label(layer, f"xb_{net.lower()}", x, y)
layer, x, y = pwr.port("VBP")
c.label(layer, "vbp", x, y)

# ==============================================================================
# LNA
# ==============================================================================
# G, VBN and IBN climb in the gap between the LNA and the quad, beside D's riser, and come down
# onto the LNA's top edge; S and the VSS landing of Ls face the TopMetal1 VSS line below.
GAP_COL = {"G": lna.box.right + 3.4, "VBN": lna.box.right + 4.2, "IBN": lna.box.right + 5.0}
TOP_RUN = {"IBN": lna.box.top + 1.0, "VBN": lna.box.top + 2.5, "G": lna.box.top + 4.0}

for net in ("G", "VBN"):
    x, y = px[net]
    path([(x, y), (x, RUN[net]), (GAP_COL[net], RUN[net]), (GAP_COL[net], TOP_RUN[net])])
x, y = at(bias, "IBN")
down("Metal2", x, y)
path([(x, y), (x, RUN["IBN"]), (GAP_COL["IBN"], RUN["IBN"]), (GAP_COL["IBN"], TOP_RUN["IBN"])])

for net in ("IBN", "VBN"):
    x, y = at(lna, net)
    wire("Metal2", [(x, y), (x, TOP_RUN[net])], 0.2)
    stack("Metal2", "Metal4", x, TOP_RUN[net], cols=1, rows=1)
    stack("Metal5", "Metal4", GAP_COL[net], TOP_RUN[net], cols=1, rows=1)
    wire("Metal4", [(GAP_COL[net], TOP_RUN[net]), (x, TOP_RUN[net])], W)
x, y = at(lna, "G")
wire("TopMetal1", [(x, y), (x, TOP_RUN["G"])], WT)
stack("TopMetal1", "Metal4", x, TOP_RUN["G"], cols=2, rows=2)
stack("Metal5", "Metal4", GAP_COL["G"], TOP_RUN["G"], cols=1, rows=1)
wire("Metal4", [(GAP_COL["G"], TOP_RUN["G"]), (x, TOP_RUN["G"])], W)

# D: out of the right edge, up to the transformer's primary
x, y = at(lna, "D")
D_X = lna.box.right + 2.7
wire("TopMetal1", [(x, y), (D_X, y), (D_X, HEIGHT - 1.0)], WT)
pin("TopMetal1", "D", D_X, HEIGHT - 1.0, w=WT, h=2.0)

# VSS landing of Ls onto the VSS line; S to the left edge beside it
x, y = at(lna, "VSS")
wire("TopMetal1", [(x, y), (x, VSS_Y[0])], WT)
x, y = at(lna, "S")
wire("Metal5", [(x, y), (x, S_Y)], W)
stack("Metal5", "Metal4", x, S_Y, cols=1, rows=1)
wire("Metal4", [(x, S_Y), (1.0, S_Y)], 0.8)
pin("Metal4", "S", 1.0, S_Y, w=1.0, h=0.8)
c.label("TopMetal1", "VSS", 1.5, VSS_Y[1] - 1.0)

# IN to the left edge, with RFIN's landing below it
x, y = at(lna, "IN")
wire("Metal5", [(x, y), (1.0, y)], 2.0)
pin("Metal5", "IN", 1.0, y, w=1.0, h=2.0)
pin("Metal5", "RFIN", 1.0, y - 8.0, w=1.0, h=2.0)

c.write(out)
