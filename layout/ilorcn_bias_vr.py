# ------------------------------------------------------------------------------
# ilorcn_bias_vr.py   Layout of the V/R replica: MR and R_R
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

cell = draw.Cell("ilorcn_bias_vr")
STRIP = 0.16

# ---- R_R: twenty RL units in one row, a dummy at each end
# Every unit is the rppd PCell at w=1.7u l=3.1u, unrotated, the form in which RL is to be drawn,
# so that RL/R_R = 1/20 holds with the same heads.
UNIT_W, UNIT_L = 1.7, 3.1
PITCH = UNIT_W + 0.3
HEAD_BOT = (-0.43, -0.13)
HEAD_TOP = (UNIT_L + 0.13, UNIT_L + 0.43)

units = []
for i in range(22):
    x = i * PITCH
    cell.pcell("rppd", x, 0.0, w=f"{UNIT_W}u", l=f"{UNIT_L}u")
    units.append(x)
ROW_X2 = units[-1] + UNIT_W


def head(i, top):
    y1, y2 = HEAD_TOP if top else HEAD_BOT
    return units[i] + 0.02, y1, units[i] + UNIT_W - 0.02, y2


# series straps, top and bottom in turn, from unit 1 (X) to unit 20 (VSS)
for k in range(1, 20):
    top = (k % 2) == 1
    x1, y1, _, y2 = head(k, top)
    _, _, x2, _ = head(k + 1, top)
    cell.rect("Metal1", x1, y1, x2, y2)

# ---- substrate tie under the row
TAP_Y = -2.2
cell.pcell("ptap1", 0.0, TAP_Y, w=f"{ROW_X2:.2f}u", l="1u")
VSS_Y1, VSS_Y2 = TAP_Y + 0.08, TAP_Y + 0.92

# dummies shorted, both heads on VSS
for i in (0, 21):
    x1, _, x2, _ = head(i, False)
    cell.rect("Metal1", x1, VSS_Y1, x2, HEAD_TOP[1])

# free end of unit 20 to VSS
x1, _, x2, _ = head(20, False)
cell.rect("Metal1", x1, VSS_Y1, x2, HEAD_BOT[1])

# ---- MR: one unit of the tail MT, 16u/0.5u in two fingers
# Outer strips are the source (VDD), the middle one the drain (X). The well stays under 3 um
# wide so that no buried layer is generated next to the tie's own.
MR_X, MR_W = -6.0, 8.0
cell.pcell("pmos", MR_X, 0.0, w="16u", l="0.5u", ng="2")
S0, D1, S2 = MR_X + 0.07, MR_X + 0.95, MR_X + 1.83
G1, G2 = MR_X + 0.34, MR_X + 1.72

# gates joined by a poly bar under the active, contact to its left
GC_X, GC_Y = MR_X - 0.45, -0.38
cell.rect("GatPoly", GC_X - 0.15, -0.53, G2, -0.1)
cell.via("GatPoly", "Metal1", GC_X, GC_Y)
cell.rect("Metal1", GC_X - 0.3, GC_Y - 0.15, GC_X + 0.2, GC_Y + 0.15)

# sources up to the well tie
NTAP_X, NTAP_Y = MR_X + 0.53, MR_W + 0.7
cell.pcell("ntap1", NTAP_X, NTAP_Y, w="1u", l="1u")
cell.rect("Metal1", S0, MR_W - 0.5, S0 + STRIP, NTAP_Y + 0.5)
cell.rect("Metal1", S2, MR_W - 0.5, S2 + STRIP, NTAP_Y + 0.5)
cell.rect("Metal1", S0, NTAP_Y + 0.2, S2 + STRIP, NTAP_Y + 0.8)
cell.rect("NWell", MR_X - 0.31, -0.31, MR_X + 2.37, NTAP_Y + 1.24)

# drain to unit 1 on Metal2
XW_Y = -0.28
cell.rect("Metal1", D1, -0.43, D1 + STRIP, 0.5)
cell.rect("Metal1", D1 - 0.07, XW_Y - 0.15, D1 + STRIP + 0.07, XW_Y + 0.15)
cell.via("Metal1", "Metal2", D1 + STRIP / 2, XW_Y)
X_HEAD = units[1] + UNIT_W / 2
cell.via("Metal1", "Metal2", X_HEAD, XW_Y)
cell.rect("Metal2", D1 + STRIP / 2 - 0.15, XW_Y - 0.1, X_HEAD + 0.15, XW_Y + 0.1)

# ---- ports
cell.label("Metal1", "VDD", NTAP_X + 0.5, NTAP_Y + 0.5)
cell.label("Metal1", "VSS", units[10] + 1.0, TAP_Y + 0.5)
cell.label("Metal1", "G", GC_X, GC_Y)
cell.label("Metal2", "X", X_HEAD - 3.0, XW_Y)

cell.write(out)
