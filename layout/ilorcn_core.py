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

    def __init__(self, name, x, y):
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
        # placed with the outline's lower left corner on (x, y)
        self.trans = db.DCplxTrans(1.0, 0, False, x - box.left, y - box.bottom)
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


def pin(layer, name, x, y, w=2.0, h=2.0):
    """A core pin: a pad on LAYER with its label."""
    c.rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    c.label(layer, name, x, y)



def at(leaf, name, k=0):
    _, x, y = leaf.port(name, k)
    return x, y


def down(layer, x, y):
    """From a port's layer to Metal5 at (x, y)."""
    stack(layer, "Metal5", x, y, cols=1, rows=1)


def path(points, first="Metal5"):
    """Alternating legs, FIRST then the other of Metal5 and Metal4, via stacks at the bends."""
    layer = first
    for k, (a, b) in enumerate(zip(points, points[1:])):
        wire(layer, [a, b], W)
        if k < len(points) - 2:
            other = "Metal4" if layer == "Metal5" else "Metal5"
            stack(layer, other, b[0], b[1], cols=1, rows=1)
            layer = other


W = 0.3          # signal wires, Metal2 to Metal5
WT = 2.0         # TopMetal1

# ==============================================================================
# Floorplan
# ==============================================================================
# RF band along the bottom edge, where the coils land: the LNA, the quad and the tail cell. Above
# it, the power switches over the LNA's top edge, so that G, VBN and IBN are short, and the bias
# beside them. Between the bands runs a channel of Metal4 tracks (Metal5 crosses it).
# Lg lands on the left edge (RFIN, IN), Ls and the transformer on the bottom edge (S and VSS,
# D, SB, SA, VDD, CT), the LO and the IF on the right edge, the enables on the left.
RAIL = 3.0
lna = Leaf("ilorcn_lna", 18.0, RAIL + 1.0)
quad = Leaf("ilorcn_quad", lna.box.right + 14.0, RAIL + 1.0)
mixio = Leaf("ilorcn_mixio", quad.box.right + 10.0, RAIL + 1.0)
BAND = max(lna.box.top, quad.box.top, mixio.box.top)
TRACK = {name: BAND + 1.5 + 0.8 * k for k, name in enumerate(
    ["G", "VBN", "IBN", "X", "VBP", "PD", "PDB", "EN_FC", "EN_PD", "VDD", "GR"])}
VSS_TOP = (TRACK["GR"] + 1.0, TRACK["GR"] + 3.0)
UPPER = VSS_TOP[1] + 1.0
pwr = Leaf("ilorcn_pwr", 4.0, UPPER)
bias = Leaf("ilorcn_bias_ref", pwr.box.right + 8.0, UPPER)
WIDTH = mixio.box.right + 6.0
HEIGHT = max(pwr.box.top, bias.box.top) + 2.0
EDGE_X = WIDTH - 1.0

# ==============================================================================
# VSS: Metal1 rail along the bottom edge, a Metal1 line under the upper band, joined at the left
# ==============================================================================
c.rect("Metal1", 0.0, 0.0, WIDTH, RAIL)
for leaf in (quad, mixio):
    c.rect("Metal1", leaf.box.left + 0.5, RAIL - 0.5, leaf.box.right - 0.5, leaf.box.bottom + 0.6)
c.rect("Metal1", 0.5, VSS_TOP[0], bias.box.right, VSS_TOP[1])
for leaf in (pwr, bias):
    c.rect("Metal1", leaf.box.left + 0.5, VSS_TOP[1] - 0.5, leaf.box.right - 0.5, leaf.box.bottom + 0.6)
c.rect("Metal1", 0.5, 0.0, 2.5, VSS_TOP[1])
c.label("Metal1", "VSS", WIDTH / 2, RAIL / 2)

# the LNA's VSS landing, where the ground end of Ls lands, down onto the rail
x, y = at(lna, "VSS")
wire("TopMetal1", [(x, y), (x, RAIL / 2)], WT)
stack("Metal1", "TopMetal1", x, RAIL / 2, cols=2, rows=4)
c.label("TopMetal1", "VSS", x, RAIL / 2)

# ==============================================================================
# LNA: S to the bottom edge beside the VSS landing, IN and RFIN on the left edge
# ==============================================================================
x, y = at(lna, "S")
wire("Metal5", [(x, y), (x, 1.0)], 2.0)
pin("Metal5", "S", x, 1.0, w=2.0, h=1.6)
x, y = at(lna, "IN")
wire("Metal5", [(x, y), (1.0, y)], 2.0)
pin("Metal5", "IN", 1.0, y, w=1.0, h=2.0)
pin("Metal5", "RFIN", 1.0, y - 8.0, w=1.0, h=2.0)

# D: out of the right edge, down to the transformer's primary
x, y = at(lna, "D")
D_X = lna.box.right + 2.7
wire("TopMetal1", [(x, y), (D_X, y), (D_X, 1.0)], WT)
pin("TopMetal1", "D", D_X, 1.0, w=WT, h=2.0)

# ==============================================================================
# Quad and tail cell
# ==============================================================================
# SA and SB: left out of the quad, down on TopMetal1 to the transformer's secondary
for net, dx in (("SA", 3.0), ("SB", 7.0)):
    x, y = at(quad, net)
    rx = quad.box.left - dx
    wire("Metal2", [(x, y), (rx, y)], 0.6)
    stack("Metal2", "TopMetal1", rx, y, cols=2, rows=2)
    wire("TopMetal1", [(rx, y), (rx, 1.0)], WT)
    pin("TopMetal1", net, rx, 1.0, w=WT, h=2.0)

# CT: down from Cct's strap to the bottom edge; the riser keeps TopMetal1's notch space from
# Cct's top plate beside it
x, y = at(mixio, "CT")
x -= 0.8
wire("TopMetal1", [(x, y), (x, 1.0)], WT)
pin("TopMetal1", "CT", x, 1.0, w=WT, h=2.0)

# LO: from the trunks across the quad's and the tail cell's wells to the right edge
_, qy = at(quad, "LOP")
for net, y in (("LOP", qy - 4.0), ("LON", qy - 10.0)):
    x, _ = at(quad, net)
    stack("Metal3", "Metal4", x, y, cols=1, rows=2)
    wire("Metal4", [(x, y), (EDGE_X, y)], 0.6)
    pin("Metal4", net, EDGE_X, y, w=1.0, h=1.0)

# quad IF lines: across the tail cell on Metal4 to their pins, beside the loads' IF pins
for net, pin_net, y in (("IFP", "QIFP", qy + 7.0), ("IFN", "QIFN", qy + 8.0)):
    x, yq = at(quad, net)
    vx = quad.box.right + (2.0 if net == "IFP" else 4.0)
    wire("Metal2", [(x, yq), (vx, yq)], 0.6)
    stack("Metal2", "Metal3", vx, yq, cols=1, rows=2)
    wire("Metal3", [(vx, yq), (vx, y)], W)
    stack("Metal3", "Metal4", vx, y, cols=1, rows=1)
    wire("Metal4", [(vx, y), (EDGE_X, y)], W)
    pin("Metal4", pin_net, EDGE_X, y, w=1.0, h=0.5)

# the loads' IF tracks out to the right edge
for net in ("IFP", "IFN"):
    x, y = at(mixio, net)
    wire("Metal2", [(x, y), (EDGE_X, y)], 0.5)
    pin("Metal2", net, EDGE_X, y, w=1.0, h=0.5)

# ==============================================================================
# Power switches over the LNA's top edge
# ==============================================================================
cols = {"G": 1.5, "VBN": 3.0, "VBPR": 4.5, "VBP": 6.0}
px = {}
for net, dx in cols.items():
    x, y = at(pwr, net)
    px[net] = (pwr.box.right + dx, y)
    wire("Metal2", [(x, y), px[net]], 0.2)
    down("Metal2", *px[net])

# G: down its column and across to the LNA's gate port, which rises out of the LNA on
# TopMetal1; VBN and IBN likewise on Metal2
x, y = at(lna, "G")
g_top = lna.box.top + 1.5
wire("TopMetal1", [(x, y), (x, g_top)], WT)
path([px["G"], (px["G"][0], TRACK["G"]), (x, TRACK["G"]), (x, g_top)])
stack("Metal5", "TopMetal1", x, g_top, cols=2, rows=2)
for net, source in (("VBN", px["VBN"]), ("IBN", None)):
    lx, ly = at(lna, net)
    top = lna.box.top + (0.6 if net == "IBN" else 1.4)
    wire("Metal2", [(lx, ly), (lx, top)], 0.2)
    down("Metal2", lx, top)
    if source is None:
        source = at(bias, "IBN")
        down("Metal2", *source)
    path([source, (source[0], TRACK[net]), (lx, TRACK[net]), (lx, top)])

# VBPR: the filter's input from the amplifier's output trunk, and the VBPR pin on the right edge
tx, ty = at(bias, "VBPR")
path([px["VBPR"], (px["VBPR"][0], ty), (EDGE_X, ty)])
stack("Metal4", "Metal3", tx, ty, cols=1, rows=1)
pin("Metal4", "VBPR", EDGE_X, ty, w=1.0, h=0.5)

# GR: MR's gate, up to the channel and along it, then up the right side to its pin beside VBPR's
x, y = at(mixio, "GR")
down("Metal3", x, y)
path([(x, y), (x, TRACK["GR"]), (EDGE_X - 2.0, TRACK["GR"]), (EDGE_X - 2.0, ty - 1.5),
      (EDGE_X, ty - 1.5)])
pin("Metal4", "GR", EDGE_X, ty - 1.5, w=1.0, h=0.5)

# VBP: along the channel to the tail cell's VBP line
x, y = at(mixio, "VBP")
path([px["VBP"], (px["VBP"][0], TRACK["VBP"]), (x, TRACK["VBP"]), (x, y)])
stack("Metal5", "Metal2", x, y, cols=1, rows=1)

# X: the amplifier's input down to MR's drain
x, y = at(bias, "X")
x_stub = x + 2.5
wire("Metal2", [(x, y), (x_stub, y)], 0.2)
down("Metal2", x_stub, y)
mx, my = at(mixio, "X")
path([(x_stub, y), (x_stub, TRACK["X"]), (mx, TRACK["X"]), (mx, my)])
stack("Metal5", "Metal2", mx, my, cols=1, rows=1)

# The switches' bottom ports are 0.6 to 1.6 um apart, so each is carried below the cell on
# Metal3 to a depth of its own before it turns down to Metal5.
DEPTH = {"EN_PD": 1.0, "PDB": 2.0, "PD": 1.0, "EN_FC": 2.0}


def foot(net):
    x, y = at(pwr, net)
    yd = pwr.box.bottom - DEPTH[net]
    wire("Metal3", [(x, y), (x, yd)], 0.3)
    down("Metal3", x, yd)
    return x, yd


# PD and PDB: along the channel and up to the bias trunks, whose vias sit at two heights
for net, dy in (("PD", 20.0), ("PDB", 22.0)):
    x, y = foot(net)
    tx, _ = at(bias, net)
    ty_ = bias.box.bottom + dy
    path([(x, y), (x, TRACK[net]), (tx, TRACK[net]), (tx, ty_)])
    stack("Metal5", "Metal3", tx, ty_, cols=1, rows=1)

# enables: along the channel to the left edge
for net in ("EN_PD", "EN_FC"):
    x, y = foot(net)
    path([(x, y), (x, TRACK[net]), (1.0, TRACK[net])])
    pin("Metal4", net, 1.0, TRACK[net], w=1.0, h=0.5)

# VDDB and VDDSU: the bias's own supply pins, up to the top edge
for net, pin_net, dy in (("VDD", "VDDB", -4.0), ("VDDSU", "VDDSU", 0.0)):
    x, y = at(bias, net)
    y = bias.box.top - 6.0 + dy if net == "VDD" else y
    down("Metal3", x, y)
    wire("Metal5", [(x, y), (x, HEIGHT - 1.0)], W)
    pin("Metal5", pin_net, x, HEIGHT - 1.0, w=0.8, h=1.6)

# ==============================================================================
# VDD: a channel track joining the switches, the quad and the tail cell, down to the
# transformer's VDD pin on the bottom edge
# ==============================================================================
x, y = at(pwr, "VDD")
feeds = [(pwr.box.right - 8.0, y), at(quad, "VDD"), (at(mixio, "VDD")[0], qy - 0.5)]
for fx, fy in feeds:
    stack("Metal1", "Metal5", fx, fy, cols=1, rows=2)
    wire("Metal5", [(fx, fy), (fx, TRACK["VDD"])], W)
    stack("Metal5", "Metal4", fx, TRACK["VDD"], cols=1, rows=1)
VDD_DROP = quad.box.left - 0.7
wire("Metal4", [(feeds[0][0], TRACK["VDD"]), (feeds[2][0], TRACK["VDD"])], W)
stack("Metal4", "Metal5", VDD_DROP, TRACK["VDD"], cols=1, rows=1)
VDD_PIN = (quad.box.left + 2.4, 1.5)
wire("Metal5", [(VDD_DROP, TRACK["VDD"]), (VDD_DROP, VDD_PIN[1])], 1.0)
stack("Metal5", "Metal4", VDD_DROP, VDD_PIN[1], cols=1, rows=2)
wire("Metal4", [(VDD_DROP, VDD_PIN[1]), VDD_PIN], 1.0)
stack("Metal4", "TopMetal1", VDD_PIN[0], VDD_PIN[1], cols=2, rows=2)
pin("TopMetal1", "VDD", VDD_PIN[0], VDD_PIN[1], w=2.0, h=2.0)

# ---- inner nets that the benches set or probe, labelled by their names in the extracted core
for net in ("VN", "VP"):
    layer, x, y = bias.port(net)
    c.label(layer, f"xb_{net.lower()}", x, y)
layer, x, y = pwr.port("VBP")
c.label(layer, "vbp", x, y)

c.write(out)
