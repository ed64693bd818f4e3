#------------------------------------------------------------------------------
# ilorcn_lna.py   LNA core layout: M1, replica, three MIM caps
#------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

c = draw.Cell("ilorcn_lna")


def via_column(x, y, rows):
    """Metal1 to Metal2 stack of one column centred at (x, y)."""
    return c.via("Metal1", "Metal2", x, y, cols=1, rows=rows)


# capacitor sides (um) and the D stack beside Cd
CDC, CEX, CD = 36.5, 12.6, 10.4
D_X, D_Y = 10.6, 7.2


# ==============================================================================
# M1: 12 fingers of 6u, strips at x = 0.15 + 0.51 i (even i source, odd i drain)
# ==============================================================================
FINGERS = 12
PITCH = 0.51
c.pcell("nmos", 0, 0, w="72u", l="0.13u", ng=str(FINGERS))
strips = [0.15 + PITCH * i for i in range(FINGERS + 1)]
drains = strips[1::2]
sources = strips[0::2]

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
c.rect("Metal2", drains[0] - 0.145, 6.8, D_X + 0.4, 7.6)

# gate: poly bars at both ends, contacted at their four corners
GATE_LEFT, GATE_RIGHT = -0.95, 7.37
for y0, y1 in ((-0.68, -0.18), (6.18, 6.68)):
    c.rect("GatPoly", -1.35, y0, 7.77, y1)
    for x in (GATE_LEFT, GATE_RIGHT):
        c.via("GatPoly", "Metal1", x, (y0 + y1) / 2, cols=2, rows=1)

# Metal1 straps down both sides, joined below the source bar
for x in (GATE_LEFT, GATE_RIGHT):
    c.rect("Metal1", x - 0.3, -2.6, x + 0.3, 6.55)
c.rect("Metal1", GATE_LEFT - 0.3, -2.6, GATE_RIGHT + 0.3, -2.0)

# G up to TopMetal1 on the left strap
G_X, G_Y = GATE_LEFT, 3.0
c.via("Metal1", "TopMetal1", G_X, G_Y, cols=2, rows=2)

# ==============================================================================
# Replica MR (one finger of M1, same orientation) and its rppd
# ==============================================================================
XR = -3.3
c.pcell("nmos", XR, 0, w="6u", l="0.13u", ng="1")
mr_source, mr_drain, mr_gate = XR + 0.15, XR + 0.66, XR + 0.405

# gate contact below the finger
c.rect("GatPoly", XR + 0.34, -0.45, XR + 0.47, -0.18)
c.via("GatPoly", "Metal1", mr_gate, -0.55, cols=2, rows=1)

# rppd above the drain: bottom pin on IBN, top pin on VBN
XT, YT = XR + 0.41, 7.5
c.pcell("rppd", XT, YT, w="0.5u", l="0.5u")
c.rect("Metal1", mr_drain - 0.08, 6.0, mr_drain + 0.08, YT - 0.3)

# IBN out on Metal2
IBN_X = -2.0
via_column(IBN_X, YT - 0.28, 1)
c.rect("Metal1", XT + 0.02, YT - 0.43, IBN_X + 0.145, YT - 0.13)
c.rect("Metal2", IBN_X - 0.145, YT - 0.43, IBN_X + 0.145, 11.0)

# VBN on Metal2 from the top pin down to the gate contact
VBN_X = -3.9
via_column(VBN_X, YT + 0.78, 1)
c.rect("Metal1", VBN_X - 0.145, YT + 0.63, XT + 0.48, YT + 0.93)
via_column(VBN_X, -0.55, 1)
c.rect("Metal1", VBN_X - 0.145, -0.65, mr_gate + 0.3, -0.45)
c.rect("Metal2", VBN_X - 0.145, -0.7, VBN_X + 0.145, 11.0)

# ==============================================================================
# Substrate ring of ptap1 around M1 and MR, VSS
# ==============================================================================
RX0, RX1, RY0, RY1 = -5.6, 9.3, -4.2, 10.2
c.pcell("ptap1", RX0, RY0, w=f"{RX1 - RX0:.2f}u", l="1u")
c.pcell("ptap1", RX0, RY1 - 1.0, w=f"{RX1 - RX0:.2f}u", l="1u")
c.pcell("ptap1", RX0, RY0 + 1.3, w="1u", l=f"{RY1 - RY0 - 2.6:.2f}u")
c.pcell("ptap1", RX1 - 1.0, RY0 + 1.3, w="1u", l=f"{RY1 - RY0 - 2.6:.2f}u")
# pSD over the corner gaps, which would otherwise leave the pieces' pSD closer than pSD.b
for x0, x1 in ((RX0, RX0 + 1.0), (RX1 - 1.0, RX1)):
    c.rect("pSD", x0 - 0.03, RY0, x1 + 0.03, RY1)
c.rect("Metal1", RX0 + 0.08, RY0 + 0.08, RX1 - 0.08, RY0 + 0.92)
c.rect("Metal1", RX0 + 0.08, RY1 - 0.92, RX1 - 0.08, RY1 - 0.08)
c.rect("Metal1", RX0 + 0.08, RY0 + 0.08, RX0 + 0.92, RY1 - 0.08)
c.rect("Metal1", RX1 - 0.92, RY0 + 0.08, RX1 - 0.08, RY1 - 0.08)

# MR source to the ring
c.rect("Metal1", RX0 + 0.5, 2.5, mr_source + 0.08, 3.5)

# return bar under Cd's lower edge
CD_X, CD_Y = 13.0, -1.0
c.rect("Metal1", RX1 - 0.92, RY0, CD_X + CD + 0.5, RY0 + 3.0)

# ==============================================================================
# Capacitors
# ==============================================================================
# Cdc left of the ring: top plate G, bottom plate IN
CDC_X, CDC_Y = -8.5 - CDC, -20.0
c.pcell("cmim", CDC_X, CDC_Y, w=f"{CDC}u", l=f"{CDC}u")
c.rect("TopMetal1", CDC_X + CDC - 1.0, G_Y - 0.82, G_X + 0.82, G_Y + 0.82)

# Cex below the ring: top plate G, bottom plate S
CEX_X, CEX_Y = -3.0, -19.0
c.pcell("cmim", CEX_X, CEX_Y, w=f"{CEX}u", l=f"{CEX}u")
c.rect("TopMetal1", G_X - 0.82, CEX_Y + CEX - 1.0, G_X + 0.82, G_Y + 0.82)

# S down to Cex's bottom plate
S_X, S_Y = 3.2, -5.3
c.rect("Metal2", S_X - 1.0, -5.8, S_X + 1.0, -1.6)
c.via("Metal2", "Metal5", S_X, S_Y, cols=3, rows=3)
c.rect("Metal5", S_X - 0.6, CEX_Y + CEX, S_X + 0.6, S_Y + 0.5)

# Cd right of the ring: top plate D, bottom plate VSS
c.pcell("cmim", CD_X, CD_Y, w=f"{CD}u", l=f"{CD}u")
c.via("Metal2", "TopMetal1", D_X, D_Y, cols=4, rows=4)
c.rect("TopMetal1", D_X, D_Y - 0.9, CD_X + 1.0, D_Y + 0.9)

# Cd's bottom plate down to the return bar
c.rect("Metal5", CD_X + 1.0, RY0 + 0.5, CD_X + CD - 1.0, CD_Y)
for x in (CD_X + 3.5, CD_X + CD - 3.5):
    c.via("Metal1", "Metal5", x, RY0 + 1.5, cols=6, rows=3)

# ==============================================================================
# Ports
# ==============================================================================
c.label("Metal5", "IN", CDC_X - 0.3, CDC_Y + CDC / 2)
c.label("TopMetal1", "G", -4.0, G_Y)
c.label("Metal2", "S", S_X, S_Y)
c.label("TopMetal1", "D", D_X + 1.0, D_Y)
c.label("Metal2", "IBN", IBN_X, 10.8)
c.label("Metal2", "VBN", VBN_X, 10.8)
c.label("Metal1", "VSS", 20.0, RY0 + 1.5)

c.write(out)
