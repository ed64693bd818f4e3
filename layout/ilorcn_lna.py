#------------------------------------------------------------------------------
# ilorcn_lna.py   LNA core layout: M1, replica, three MIM caps
#------------------------------------------------------------------------------
# Outline 66.8 um x 37.7 um (prBoundary, x -43.0 to 23.8, y -20.6 to 17.1), every port on its
# edge: IN left, G, IBN and VBN top, D right, S and the VSS landing of Ls bottom.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

c = draw.Cell("ilorcn_lna")


def via_column(x, y, rows):
    """Metal1 to Metal2 stack of one column centred at (x, y)."""
    return c.via("Metal1", "Metal2", x, y, cols=1, rows=rows)


def gate_contact(x, y):
    """GatPoly to Metal1 contact with a Metal1 pad large enough for M1.d."""
    c.via("GatPoly", "Metal1", x, y, cols=1, rows=1)
    c.rect("Metal1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)


# capacitor sides (um)
CDC, CEX, CD = 36.5, 12.6, 10.4

# ==============================================================================
# Device row: dummy, M1 (12 fingers), dummy | dummy, MR, dummy
# ==============================================================================
# Two diffusions at one 0.51 um poly pitch: the replica's source cannot share a strip with S,
# so the row breaks by one pitch (Activ 0.21 um apart) and each diffusion ends in a dummy.
FINGERS = 12
PITCH = 0.51
c.pcell("nmos", 0, 0, w=f"{6 * (FINGERS + 2)}u", l="0.13u", ng=str(FINGERS + 2))
strips = [0.15 + PITCH * i for i in range(FINGERS + 3)]
gates = [0.34 + PITCH * k for k in range(FINGERS + 2)]
sources = [strips[0]] + strips[1:FINGERS + 2:2] + [strips[-1]]
drains = strips[2:FINGERS + 1:2]

XB = 0.3 + PITCH * (FINGERS + 2) + 0.21
c.pcell("nmos", XB, 0, w="18u", l="0.13u", ng="3")
replica_strips = [XB + 0.15 + PITCH * j for j in range(4)]
replica_gates = [XB + 0.34 + PITCH * j for j in range(3)]

# ==============================================================================
# M1 source, drain and gate
# ==============================================================================
# sources up to Metal2 in the lower half, drains in the upper half
# The PCell's 0.16 um strips are too narrow for Via1: each via column brings its own Metal1 pad.
for x in sources:
    via_column(x, 1.5, 7)
    c.rect("Metal2", x - 0.145, -1.6, x + 0.145, 2.8)
for x in drains:
    via_column(x, 4.5, 7)
    c.rect("Metal2", x - 0.145, 3.2, x + 0.145, 7.6)

# source and drain bars
c.rect("Metal2", sources[0] - 0.145, -1.6, sources[-1] + 0.145, -0.8)
c.rect("Metal2", drains[0] - 0.145, 6.8, drains[-1] + 0.145, 7.6)

# end dummies: gates on S through the source bar
for k in (0, FINGERS + 1):
    x = gates[k] + 0.065
    c.rect("GatPoly", gates[k], -1.45, gates[k] + 0.13, -0.18)
    gate_contact(x, -1.3)
    via_column(x, -1.3, 1)

# gate: poly bars at both ends between the dummies, contacted along their length
GATE_LEFT = -0.95
BAR_X0, BAR_X1 = gates[1] - 0.2, gates[FINGERS] + 0.33
for y0, y1 in ((-0.68, -0.18), (6.18, 6.68)):
    yc = (y0 + y1) / 2
    c.rect("GatPoly", BAR_X0, y0, BAR_X1, y1)
    c.via("GatPoly", "Metal1", (BAR_X0 + BAR_X1) / 2, yc, cols=17, rows=1)
    c.rect("Metal1", GATE_LEFT - 0.3, yc - 0.13, BAR_X1 - 0.1, yc + 0.13)

# Metal1 strap joining the bars on the left, G up to TopMetal1 on it
c.rect("Metal1", GATE_LEFT - 0.3, -0.56, GATE_LEFT + 0.3, 6.56)
G_X, G_Y = GATE_LEFT, 3.0
c.via("Metal1", "TopMetal1", G_X, G_Y, cols=2, rows=2)

# D up to TopMetal1 above the drain bar
D_X, D_Y = (drains[0] + drains[-1]) / 2, 7.4
c.via("Metal2", "TopMetal1", D_X, D_Y, cols=4, rows=2)

# ==============================================================================
# Replica MR: source strips on VSS, drain strips on IBN, and its rppd
# ==============================================================================
IBN_X, VBN_X = 9.6, 10.2
BAR_Y0, BAR_Y1 = 6.5, 7.02
for x in replica_strips:
    c.rect("Metal1", x - 0.08, 5.9, x + 0.08, BAR_Y1)

# source bar, left dummy's gate and the column to the ring
c.rect("Metal1", replica_strips[0] - 0.08, BAR_Y0, replica_strips[1] + 0.08, BAR_Y1)
c.rect("GatPoly", replica_gates[0], 6.1, replica_gates[0] + 0.13, 7.0)
gate_contact(replica_gates[0] + 0.065, 6.85)
c.rect("Metal1", replica_strips[0] - 0.08, BAR_Y0, replica_strips[0] + 0.3, 9.9)

# drain bar (IBN) and right dummy's gate, out on Metal2
c.rect("Metal1", replica_strips[2] - 0.08, BAR_Y0, IBN_X + 0.145, BAR_Y1)
c.rect("GatPoly", replica_gates[2], 6.1, replica_gates[2] + 0.13, 7.0)
gate_contact(replica_gates[2] + 0.065, 6.85)
via_column(IBN_X, 6.85, 1)

# MR's gate contact below the row, to VBN
mr_gate = replica_gates[1] + 0.065
c.rect("GatPoly", replica_gates[1], -0.7, replica_gates[1] + 0.13, -0.1)
gate_contact(mr_gate, -0.55)
c.rect("Metal1", mr_gate - 0.15, -0.68, VBN_X + 0.145, -0.42)
via_column(VBN_X, -0.55, 1)

# rppd above the drain bar: bottom pin on IBN, top pin on VBN
XT, YT = replica_strips[2] + 0.03, 7.7
c.pcell("rppd", XT, YT, w="0.5u", l="0.5u")
c.rect("Metal1", XT + 0.02, BAR_Y0, XT + 0.48, YT - 0.13)
c.rect("Metal1", XT + 0.02, YT + 0.63, VBN_X + 0.145, YT + 0.93)
via_column(VBN_X, YT + 0.78, 1)

# ==============================================================================
# Outline
# ==============================================================================
CDC_X, CDC_Y = -42.4, -20.0
CEX_X, CEX_Y = -3.0, -19.0
CD_X, CD_Y = 12.8, -1.0
LEFT, RIGHT = CDC_X - 0.6, CD_X + CD + 0.6
BOTTOM, TOP = CDC_Y - 0.6, CDC_Y + CDC + 0.6
c.rect("prBoundary", LEFT, BOTTOM, RIGHT, TOP)

# IBN and VBN up to the top edge
c.rect("Metal2", IBN_X - 0.145, BAR_Y0, IBN_X + 0.145, TOP)
c.rect("Metal2", VBN_X - 0.145, -0.7, VBN_X + 0.145, TOP)

# ==============================================================================
# Substrate ring of ptap1 around the row, VSS
# ==============================================================================
RX0, RX1, RY0, RY1 = -3.0, 11.8, -4.2, 10.6
c.pcell("ptap1", RX0, RY0, w=f"{RX1 - RX0:.2f}u", l="1u")
c.pcell("ptap1", RX0, RY1 - 1.0, w=f"{RX1 - RX0:.2f}u", l="1u")
c.pcell("ptap1", RX0, RY0 + 1.3, w="1u", l=f"{RY1 - RY0 - 2.6:.2f}u")
c.pcell("ptap1", RX1 - 1.0, RY0 + 1.3, w="1u", l=f"{RY1 - RY0 - 2.6:.2f}u")
# pSD over the corner gaps, which would otherwise leave the pieces' pSD closer than pSD.b
for x0, x1 in ((RX0, RX0 + 1.0), (RX1 - 1.0, RX1)):
    c.rect("pSD", x0 - 0.03, RY0, x1 + 0.03, RY1)
for metal in ("Metal1", "Metal5"):
    inset = 0.08 if metal == "Metal1" else 0.0
    c.rect(metal, RX0 + inset, RY0 + inset, RX1 - inset, RY0 + 1.0 - inset)
    c.rect(metal, RX0 + inset, RY1 - 1.0 + inset, RX1 - inset, RY1 - inset)
    c.rect(metal, RX0 + inset, RY0 + inset, RX0 + 1.0 - inset, RY1 - inset)
    c.rect(metal, RX1 - 1.0 + inset, RY0 + inset, RX1 - inset, RY1 - inset)

# ring up to Metal5 at its corners, its side centres and the replica's column
ring_stacks = [(RX0 + 0.5, RY0 + 0.5), (RX1 - 0.5, RY0 + 0.5), (RX0 + 0.5, RY1 - 0.5),
               (RX1 - 0.5, RY1 - 0.5), (RX0 + 0.5, 3.2), (RX1 - 0.5, 3.2),
               (replica_strips[0] + 0.11, RY1 - 0.5)]
for x, y in ring_stacks:
    c.via("Metal1", "Metal5", x, y, cols=2, rows=2)

# ==============================================================================
# Thick-metal VSS: plane over the replica and the ring's right side into Cd's bottom plate,
# and one strap down to the landing of Ls at the bottom edge
# ==============================================================================
LAND_X0, LAND_X1 = CD_X - 0.6, CD_X + 3.4
c.rect("Metal5", XB - 0.15, RY0, CD_X, RY1)
c.rect("Metal5", LAND_X0, BOTTOM, LAND_X1, CD_Y)
c.via("Metal5", "TopMetal1", (LAND_X0 + LAND_X1) / 2, BOTTOM + 2.0, cols=4, rows=4)
c.rect("TopMetal1", LAND_X0, BOTTOM, LAND_X1, BOTTOM + 4.0)

# ==============================================================================
# Capacitors
# ==============================================================================
# Cdc on the left: top plate G, bottom plate IN
c.pcell("cmim", CDC_X, CDC_Y, w=f"{CDC}u", l=f"{CDC}u")
c.rect("TopMetal1", CDC_X + CDC - 1.0, G_Y - 0.82, G_X + 0.82, G_Y + 0.82)
c.rect("TopMetal1", CDC_X + CDC - 2.0, CDC_Y + CDC - 1.0, CDC_X + CDC, TOP)

# Cex below the ring: top plate G, bottom plate S
c.pcell("cmim", CEX_X, CEX_Y, w=f"{CEX}u", l=f"{CEX}u")
c.rect("TopMetal1", G_X - 0.82, CEX_Y + CEX - 1.0, G_X + 0.82, G_Y + 0.82)

# S down to Cex's bottom plate, which carries it to the bottom edge
S_X, S_Y = 3.2, -5.3
c.rect("Metal2", S_X - 1.0, -5.8, S_X + 1.0, -1.6)
c.via("Metal2", "Metal5", S_X, S_Y, cols=3, rows=3)
c.rect("Metal5", S_X - 0.6, CEX_Y + CEX, S_X + 0.6, S_Y + 0.5)
S_TAB_X0, S_TAB_X1 = CEX_X + CEX - 2.2, CEX_X + CEX + 0.6
c.rect("Metal5", S_TAB_X0, BOTTOM, S_TAB_X1, CEX_Y)

# Cd right of the ring: top plate D, bottom plate VSS
c.pcell("cmim", CD_X, CD_Y, w=f"{CD}u", l=f"{CD}u")
c.rect("TopMetal1", D_X - 0.82, D_Y - 0.9, CD_X + 1.0, D_Y + 0.9)
c.rect("TopMetal1", CD_X + CD - 1.0, D_Y - 0.9, RIGHT, D_Y + 0.9)

# ==============================================================================
# Ports, each on the outline
# ==============================================================================
c.label("Metal5", "IN", LEFT + 0.3, CDC_Y + CDC / 2)
c.label("TopMetal1", "G", CDC_X + CDC - 1.0, TOP - 0.3)
c.label("Metal5", "S", (S_TAB_X0 + S_TAB_X1) / 2, BOTTOM + 0.3)
c.label("TopMetal1", "D", RIGHT - 0.3, D_Y)
c.label("Metal2", "IBN", IBN_X, TOP - 0.3)
c.label("Metal2", "VBN", VBN_X, TOP - 0.3)
c.label("TopMetal1", "VSS", (LAND_X0 + LAND_X1) / 2, BOTTOM + 0.3)

c.write(out)
