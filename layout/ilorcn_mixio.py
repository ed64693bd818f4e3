#------------------------------------------------------------------------------
# ilorcn_mixio.py   Tail array with its reference, load row, CT cap
#------------------------------------------------------------------------------
# Coordinates are um. About 73 um x 36 um: the PMOS row (two dummies, MT half a, MR, MT half b,
# two dummies) in its n-well ring above the rppd row of RL and R_R, Cct to the right.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

c = draw.Cell("ilorcn_mixio")


def strips_of(inst):
    """Source/drain Metal1 strips of a placed MOS, left to right, as (left, right)."""
    return sorted({(round(b.left, 3), round(b.right, 3)) for b in c.shapes_of(inst, "Metal1")})


def via13(x, y):
    """Metal1 to Metal3, with the Metal2 pad that M2.d asks for."""
    c.via("Metal1", "Metal3", x, y, cols=2, rows=1)
    c.rect("Metal2", x - 0.35, y - 0.20, x + 0.35, y + 0.20)


def vertical(layer, x, y1, y2, width=0.5):
    c.rect(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


# ==============================================================================
# PMOS row: every finger 8u/0.5u, gates up, MR at the centroid
# ==============================================================================
P0 = 9.5                      # active's lower edge
GAP = 1.0                     # Activ to Activ between devices
ROW = [("DL", 2), ("MTa", 14), ("MR", 2), ("MTb", 14), ("DR", 2)]
FINGER = 0.88                 # PCell strip pitch at L = 0.5u

devices = {}
x = 0.0
for name, ng in ROW:
    inst = c.pcell("pmos", x, P0, w=f"{8 * ng}u", l="0.5u", ng=str(ng))
    devices[name] = (inst, x, x + FINGER * ng + 0.3)
    x = devices[name][2] + GAP
ROW_X2 = devices["DR"][2]

# n-well ring of ntap1, VDD
RING_L = (-2.2, -1.2)
RING_R = (ROW_X2 + 1.0, ROW_X2 + 2.0)
RING_B = (P0 - 1.8, P0 - 0.8)
RING_T = (P0 + 10.4, P0 + 11.4)
c.pcell("ntap1", RING_L[0], RING_B[0], w=f"{RING_R[1] - RING_L[0]:.2f}u", l="1u")
c.pcell("ntap1", RING_L[0], RING_T[0], w=f"{RING_R[1] - RING_L[0]:.2f}u", l="1u")
side_l = RING_T[0] - RING_B[1] - 0.6
for x0 in (RING_L[0], RING_R[0]):
    c.pcell("ntap1", x0, RING_B[1] + 0.3, w="1u", l=f"{side_l:.2f}u")
inset = 0.08
c.rect("Metal1", RING_L[0] + inset, RING_B[0] + inset, RING_R[1] - inset, RING_B[1] - inset)
c.rect("Metal1", RING_L[0] + inset, RING_T[0] + inset, RING_R[1] - inset, RING_T[1] - inset)
for x0, x1 in (RING_L, RING_R):
    c.rect("Metal1", x0 + inset, RING_B[0] + inset, x1 - inset, RING_T[1] - inset)
c.rect("NWell", RING_L[0] - 0.24, RING_B[0] - 0.24, RING_R[1] + 0.24, RING_T[1] + 0.24)

# sources (and the dummies' drains) down to the ring
for name, (inst, x1, x2) in devices.items():
    strips = strips_of(inst)
    tied = strips if name.startswith("D") else strips[0::2]
    for left, right in tied:
        c.rect("Metal1", left, RING_B[1] - inset, right, P0 + 0.5)

# gate bars over the fingers' upper ends
POLY_Y = (P0 + 8.1, P0 + 8.6)
GATE_Y = P0 + 8.45
GSTRAP_Y = (P0 + 8.15, P0 + 8.75)
for name, (inst, x1, x2) in devices.items():
    fingers = c.shapes_of(inst, "GatPoly")
    c.rect("GatPoly", min(b.left for b in fingers), POLY_Y[0], max(b.right for b in fingers), POLY_Y[1])

# dummies' gates to the ring sides
for name, ring_x in (("DL", RING_L[1] - inset), ("DR", RING_R[0] + inset)):
    inst, x1, x2 = devices[name]
    xc = (x1 + x2) / 2
    c.via("GatPoly", "Metal1", xc, GATE_Y, cols=2, rows=1)
    c.rect("Metal1", min(ring_x, xc), GATE_Y - 0.15, max(ring_x, xc), GATE_Y + 0.15)

# MT gates: straps joined by the VBP line, which leaves on the left
VBP_Y = (P0 + 9.3, P0 + 9.9)
VBP_X1 = RING_L[0] - 1.0
for name in ("MTa", "MTb"):
    inst, x1, x2 = devices[name]
    c.via("GatPoly", "Metal2", (x1 + x2) / 2, GATE_Y, cols=20, rows=1)
    c.rect("Metal2", x1, GSTRAP_Y[0], x2, VBP_Y[1])
c.rect("Metal2", VBP_X1, VBP_Y[0], devices["MTb"][2], VBP_Y[1])

# MR gate: strap, then up on Metal3 across the VBP line to GR
inst, x1, x2 = devices["MR"]
MR_X = (x1 + x2) / 2
c.via("GatPoly", "Metal2", MR_X, GATE_Y, cols=3, rows=1)
c.rect("Metal2", x1, GSTRAP_Y[0], x2, GSTRAP_Y[1])
c.via("Metal2", "Metal3", MR_X, GATE_Y, cols=2, rows=1)
GR_Y2 = RING_T[1] + 0.8
vertical("Metal3", MR_X, GATE_Y, GR_Y2)

# MT drains: Metal2 straps, joined on Metal3 (CT) over MR
CT_Y = (P0 + 3.6, P0 + 4.4)
for name in ("MTa", "MTb"):
    inst, x1, x2 = devices[name]
    for left, right in strips_of(inst)[1::2]:
        c.via("Metal1", "Metal2", (left + right) / 2, sum(CT_Y) / 2, cols=1, rows=2)
    c.rect("Metal2", x1, CT_Y[0], x2, CT_Y[1])
    for k in range(4):
        c.via("Metal2", "Metal3", x1 + 1.6 + k * 3.0, sum(CT_Y) / 2, cols=2, rows=2)

# MR drain: X strap, down on Metal3 to the X track
inst, x1, x2 = devices["MR"]
X_STRAP = (P0 + 1.0, P0 + 1.8)
for left, right in strips_of(inst)[1::2]:
    c.via("Metal1", "Metal2", (left + right) / 2, sum(X_STRAP) / 2, cols=1, rows=2)
c.rect("Metal2", x1, X_STRAP[0], x2, X_STRAP[1])
c.via("Metal2", "Metal3", MR_X, sum(X_STRAP) / 2, cols=2, rows=1)

# ==============================================================================
# rppd row: dummy, R_R 1-4, RL (IFP), R_R 5-16, RL (IFN), R_R 17-20, dummy
# ==============================================================================
# Every unit is the rppd PCell at w=1.7u l=3.1u, unrotated, so that RL/R_R = 1/20 holds with
# the same heads. With four R_R units outside each RL, both series jumps over an RL fall on the
# lower heads, away from the IF connections on the upper ones.
UNIT_W, UNIT_L = 1.7, 3.1
PITCH = UNIT_W + 0.3
HEAD_BOT = (-0.43, -0.13)
HEAD_TOP = (UNIT_L + 0.13, UNIT_L + 0.43)
R_X0 = (devices["MR"][1] + devices["MR"][2]) / 2 - (23 * PITCH + UNIT_W) / 2
ORDER = ["D"] + ["R"] * 4 + ["IFP"] + ["R"] * 12 + ["IFN"] + ["R"] * 4 + ["D"]
units = [R_X0 + i * PITCH for i in range(len(ORDER))]
for xu in units:
    c.pcell("rppd", xu, 0.0, w=f"{UNIT_W}u", l=f"{UNIT_L}u")
chain = [i for i, kind in enumerate(ORDER) if kind == "R"]


def head(i, top):
    y1, y2 = HEAD_TOP if top else HEAD_BOT
    return units[i] + 0.02, y1, units[i] + UNIT_W - 0.02, y2


def centre(i, top):
    return units[i] + UNIT_W / 2, sum(HEAD_TOP if top else HEAD_BOT) / 2


# substrate tie under the row, extended under Cct
TAP_Y = -2.2
CCT_X, CCT_Y, CCT = 40.0, 8.0, 25.0
TAP_X2 = CCT_X + CCT
c.pcell("ptap1", units[0], TAP_Y, w=f"{TAP_X2 - units[0]:.2f}u", l="1u")
VSS_Y = (TAP_Y + 0.08, TAP_Y + 0.92)
c.rect("Metal1", units[0] + 0.08, VSS_Y[0], TAP_X2 - 0.08, VSS_Y[1])

# series links: X enters the first unit's lower head, the link after unit j of the string is
# on the upper heads for odd j, and the last unit leaves on its lower head to VSS
for j in range(1, 20):
    a, b = chain[j - 1], chain[j]
    top = j % 2 == 1
    if b == a + 1:
        x1, y1, _, y2 = head(a, top)
        _, _, x2, _ = head(b, top)
        c.rect("Metal1", x1, y1, x2, y2)
    else:
        xa, ya = centre(a, top)
        xb, _ = centre(b, top)
        c.via("Metal1", "Metal2", xa, ya)
        c.via("Metal1", "Metal2", xb, ya)
        c.rect("Metal2", xa - 0.15, ya - 0.15, xb + 0.15, ya + 0.15)

# lower heads to VSS: the string's end, both RL, the dummies shorted
for i in (chain[-1], ORDER.index("IFP"), ORDER.index("IFN")):
    x1, _, x2, _ = head(i, False)
    c.rect("Metal1", x1 + 0.3, VSS_Y[0], x2 - 0.3, HEAD_BOT[1])
for i in (0, len(ORDER) - 1):
    x1, _, x2, _ = head(i, False)
    c.rect("Metal1", x1, VSS_Y[0], x2, HEAD_TOP[1])

# tracks between the rows, Metal2; verticals on Metal3
TRACK = {"X": (4.3, 4.8), "IFP": (5.1, 5.6), "IFN": (5.9, 6.4)}
TRACK_X2 = TAP_X2 + 1.0
xs, ys = centre(chain[0], False)
via13(xs, ys)
vertical("Metal3", xs, ys, sum(TRACK["X"]) / 2)
c.via("Metal2", "Metal3", xs, sum(TRACK["X"]) / 2, cols=2, rows=1)
c.rect("Metal2", xs - 0.4, TRACK["X"][0], MR_X + 0.4, TRACK["X"][1])
vertical("Metal3", MR_X, sum(X_STRAP) / 2, sum(TRACK["X"]) / 2)
c.via("Metal2", "Metal3", MR_X, sum(TRACK["X"]) / 2, cols=2, rows=1)
for net in ("IFP", "IFN"):
    xs, ys = centre(ORDER.index(net), True)
    via13(xs, ys)
    vertical("Metal3", xs, ys, sum(TRACK[net]) / 2)
    c.via("Metal2", "Metal3", xs, sum(TRACK[net]) / 2, cols=2, rows=1)
    c.rect("Metal2", xs - 0.4, TRACK[net][0], TRACK_X2, TRACK[net][1])

# ==============================================================================
# Cct: top plate CT, bottom plate VSS
# ==============================================================================
c.pcell("cmim", CCT_X, CCT_Y, w=f"{CCT}u", l=f"{CCT}u")
CT_VIA_X = RING_R[1] + 1.2
c.rect("Metal3", devices["MTb"][1], CT_Y[0], CT_VIA_X + 0.5, CT_Y[1])
c.rect("Metal3", devices["MTa"][1], CT_Y[0], devices["MTb"][1], CT_Y[1])
c.via("Metal3", "TopMetal1", CT_VIA_X, sum(CT_Y) / 2, cols=2, rows=2)
c.rect("TopMetal1", CT_VIA_X - 0.9, CT_Y[0] - 0.5, CCT_X + 1.5, CCT_Y + CCT / 2)
c.rect("Metal5", CCT_X + 1.0, VSS_Y[0], CCT_X + CCT - 1.0, CCT_Y)
for xv in (CCT_X + 4.0, CCT_X + CCT / 2, CCT_X + CCT - 4.0):
    c.via("Metal1", "Metal5", xv, sum(VSS_Y) / 2, cols=6, rows=2)

# ==============================================================================
# Ports
# ==============================================================================
c.label("TopMetal1", "CT", CT_VIA_X, sum(CT_Y) / 2)
c.label("Metal2", "IFP", TRACK_X2 - 0.3, sum(TRACK["IFP"]) / 2)
c.label("Metal2", "IFN", TRACK_X2 - 0.3, sum(TRACK["IFN"]) / 2)
c.label("Metal2", "VBP", VBP_X1 + 0.3, sum(VBP_Y) / 2)
c.label("Metal3", "GR", MR_X, GR_Y2 - 0.3)
c.label("Metal2", "X", MR_X - 1.0, sum(TRACK["X"]) / 2)
c.label("Metal1", "VDD", sum(RING_L) / 2, P0 + 4.0)
c.label("Metal1", "VSS", units[12], sum(VSS_Y) / 2)

c.write(out)
