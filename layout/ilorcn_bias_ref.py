# ------------------------------------------------------------------------------
# ilorcn_bias_ref.py   Layout of the bias reference
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

cell = draw.Cell("ilorcn_bias_ref")

# ==============================================================================
# Drawing calls
# ==============================================================================
# Each strap names its net, for the reader; spacing is left to the kit's DRC.
def rect(layer, net, x1, y1, x2, y2):
    cell.rect(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def via(bottom, top, net, x, y):
    cell.via(bottom, top, x, y)


# ==============================================================================
# Devices
# ==============================================================================
STRIP = 0.16


class Mos:
    """One MOS PCell: strip and gate positions with their nets."""

    def __init__(self, kind, x, y, wf, l, strips, gates):
        ng = len(gates)
        assert len(strips) == ng + 1
        cell.pcell(kind, x, y, w=f"{wf * ng:.3f}u", l=f"{l}u", ng=str(ng))
        pitch = l + 0.38
        self.x1, self.x2 = x, x + ng * pitch + 0.3
        self.y1, self.y2 = y, y + wf
        self.strips = [(x + 0.15 + k * pitch, net) for k, net in enumerate(strips)]
        self.gates = [(x + 0.34 + k * pitch + l / 2, l, net) for k, net in enumerate(gates)]


def row(kind, x, y, gap, specs):
    """Devices side by side from x, bottoms at y; specs are (wf, l, strips, gates)."""
    out = []
    for wf, l, strips, gates in specs:
        m = Mos(kind, x, y, wf, l, strips, gates)
        out.append(m)
        x = m.x2 + gap
    return out


def strip_up(m, k, net, track_y):
    """Source or drain strip k of m up to its Metal2 track."""
    xc, _ = m.strips[k]
    rect("Metal1", net, xc - STRIP / 2, m.y2 - 0.3, xc + STRIP / 2, track_y + 0.105)
    via("Metal1", "Metal2", net, xc, track_y)


def gate_down(m, k, net, track_y):
    """Gate finger k of m down to its Metal2 track."""
    xc, l, _ = m.gates[k]
    rect("GatPoly", net, xc - l / 2, m.y1 - 0.1, xc + l / 2, track_y)
    gate_via(net, xc, track_y)


def gate_via(net, x, y):
    """GatPoly to Metal2, its Metal1 island padded to the minimum area."""
    via("GatPoly", "Metal2", net, x, y)
    rect("Metal1", net, x - 0.145, y - 0.165, x + 0.145, y + 0.165)


def tie_via(net, bottom, x, y):
    """BOTTOM to Metal3 on a tie, its Metal2 island padded to the minimum area."""
    via(bottom, "Metal3", net, x, y)
    rect("Metal2", net, x - 0.45, y - 0.1, x + 0.45, y + 0.1)


def connect(m, tracks):
    """Every strip up and every gate down to the track of its net."""
    up, down = tracks
    for k, (_, net) in enumerate(m.strips):
        strip_up(m, k, net, up[net])
    for k, (_, _, net) in enumerate(m.gates):
        gate_down(m, k, net, down[net])


# ==============================================================================
# Floorplan
# ==============================================================================
# Left column: resistors under the compensation capacitor. Middle: one Metal3 trunk per net.
# Right: MS1 in a well strip of its own, then six device rows, bottom to top switches, core
# NMOS, amplifier NMOS, amplifier load, core PMOS and IBN mirror, power-down PMOS. Each row
# sends its sources and drains up on Metal1 and its gates down on poly, to Metal2 tracks in the
# channel between rows; every track ends on its net's trunk.
PITCH_T = 0.6
TRUNKS = ["VDDR", "NS", "NSB", "AS1", "AS2", "VSS", "VDD", "VBPR", "AM", "ATS",
          "VN", "VP", "S", "VDDSU", "PD", "PDB"]
# VN and VP, which swing apart at start-up, get a wider space on each side
TRUNK_X0 = 34.0
TRUNK_X = {}
x = TRUNK_X0
for net in TRUNKS:
    x += 0.6 if net in ("VN", "VP", "S") else 0.0
    TRUNK_X[net] = x
    x += PITCH_T
ROWS_X = x + 1.0

def ladder(y0, nets):
    """Tracks PITCH_T apart from y0; None leaves a slot empty."""
    return {net: y0 + i * PITCH_T for i, net in enumerate(nets) if net is not None}


# ---- bottom substrate tie
TAP_Y = 0.0
RIGHT_X = ROWS_X + 36.0

# ---- MS1, the start-up pull-up (0.15u/40u), in a well strip of its own
MS1_Y = 4.3
MS1_X = TRUNK_X["VDD"] + 1.6
cell.pcell("pmos", MS1_X, MS1_Y, w="0.15u", l="40u", ng="1")
# drain (S) at the end next to the switches, so that the weakly pulled node stays short
MS1_DRN = (MS1_X + 0.15, "S")
MS1_SRC = (MS1_X + 40.59, "VDDSU")
# its well tie runs under it, the whole length, so no part is far from a tie
MS1_NTAP_X, MS1_NTAP_Y = TRUNK_X["VDD"] - 0.5, MS1_Y - 1.45
MS1_NTAP_X2 = MS1_X + 40.74
cell.pcell("ntap1", MS1_NTAP_X, MS1_NTAP_Y, w=f"{MS1_NTAP_X2 - MS1_NTAP_X:.2f}u", l="1u")
rect("Metal1", "VDD", MS1_NTAP_X + 0.21, MS1_NTAP_Y + 0.08, MS1_NTAP_X2 - 0.21, MS1_NTAP_Y + 0.92)
cell.rect("NWell", MS1_NTAP_X - 0.24, MS1_NTAP_Y - 0.24, MS1_X + 41.05, MS1_Y + 0.61)

# ---- channel 0: MS1 up, switch gates down
# S is charged by MS1's 0.14 uA alone, so its tracks keep an empty slot on each side
CH0_LOW = ladder(MS1_Y + 1.5, ["VDDSU", None, "S", None, "PD"])
CH0_HIGH = ladder(MS1_Y + 1.5 + 5 * PITCH_T, ["VSS", "VN", "PDB"])

# ---- row A: power-down and start-up switches, NMOS
A_Y = CH0_HIGH["PDB"] + 0.8
A = row("nmos", ROWS_X, A_Y, 0.8, [
    (0.5, 0.13, ["VDDSU", "VN"], ["S"]),                                  # MS3
    (0.3, 0.13, ["S", "VSS"], ["PD"]),                                    # MS4
    (2.0, 1.0, ["S", "VSS"], ["VN"]),                                     # MS2
    (0.5, 0.13, ["VN", "VSS"], ["PD"]),                                   # MND1
    (4.0, 0.13, ["VSS", "NSB", "VSS", "ATS"], ["PDB", "PDB", "PDB"]),     # MSWC (2), MSWA
])
MS3, MS4, MS2, MND1, MSW = A
A_TOP = A_Y + 4.0

# ---- channel 1: switches up, core gates down
CH1_LOW = ladder(A_TOP + 0.8, ["VN", "VSS", None, "S", None, "VDDSU", "ATS", "NSB"])
CH1_HIGH = ladder(A_TOP + 0.8 + 8 * PITCH_T, ["VSS", "VN"])

# ---- row B: core NMOS and amplifier tails, 5u/1u units
# MN2 (four units) around MN1, the tails MAT1/MAT2 as one pair on a shared source.
B_Y = CH1_HIGH["VN"] + 0.8
B = row("nmos", ROWS_X, B_Y, 0.6, [
    (5.0, 1.0, ["VSS", "VSS"], ["VSS"]),                     # dummy
    (5.0, 1.0, ["NS", "VP", "NS"], ["VN", "VN"]),            # MN2
    (5.0, 1.0, ["VN", "VSS"], ["VN"]),                       # MN1
    (5.0, 1.0, ["NS", "VP", "NS"], ["VN", "VN"]),            # MN2
    (5.0, 1.0, ["AS1", "ATS", "AS2"], ["VN", "VN"]),         # MAT1, MAT2
    (5.0, 1.0, ["VSS", "VSS"], ["VSS"]),                     # dummy
])
B_TOP = B_Y + 5.0

# ---- channel 2: core up, amplifier gates down
CH2_LOW = ladder(B_TOP + 0.8, ["VN", "VP", "NS", "AS2", "ATS", "AS1", "VSS"])
CH2_HIGH = ladder(B_TOP + 0.8 + 7 * PITCH_T, ["VSS", "VREF", "X"])

# ---- row C: amplifier pair MA1 (X) / MA2 (VREF), 5u/0.5u units, A B B A
C_Y = CH2_HIGH["X"] + 0.8
C = row("nmos", ROWS_X, C_Y, 0.6, [
    (5.0, 0.5, ["VSS", "VSS"], ["VSS"]),                     # dummy
    (5.0, 0.5, ["AS1", "AM"], ["X"]),                        # MA1
    (5.0, 0.5, ["AS2", "VBPR", "AS2"], ["VREF", "VREF"]),    # MA2
    (5.0, 0.5, ["AM", "AS1"], ["X"]),                        # MA1
    (5.0, 0.5, ["VSS", "VSS"], ["VSS"]),                     # dummy
])
C_TOP = C_Y + 5.0

# ---- channel 3: amplifier up, substrate and well ties, load gates down
CH3_LOW = ladder(C_TOP + 0.8, ["VSS", "AS1", "AS2", "AM", "VBPR"])
PTAP_Y = CH3_LOW["VBPR"] + 0.8
WELL_Y = PTAP_Y + 2.0
NTAP_Y = WELL_Y + 1.3
CH3_HIGH = ladder(NTAP_Y + 1.8, ["AM"])

# ---- row D: amplifier load MA3 (AM) / MA4 (VBPR), 5u/1u units, A B B A with dummies
# The end fingers share MA3's drain strips, so they are shorted whole on AM.
D_Y = CH3_HIGH["AM"] + 0.8
D = row("pmos", ROWS_X, D_Y, 0.6, [
    (5.0, 1.0, ["AM", "AM", "VDD", "VBPR", "VDD", "AM", "AM"],
     ["AM"] * 6),
])
D_TOP = D_Y + 5.0

# ---- channel 4
CH4_LOW = ladder(D_TOP + 0.8, ["VDD", "AM", "VBPR"])
CH4_HIGH = ladder(D_TOP + 0.8 + 3 * PITCH_T, ["VDD", "VP"])

# ---- row E: MP1 (VN), MP2 (VP) and MPO (IBN), 5u/1u units on shared sources
# Drains from left to right: O O 1 2 O 2 1 O O, every device centred; a dummy at each end.
E_Y = CH4_HIGH["VP"] + 0.8
E_DRAINS = ["IBN", "IBN", "VN", "VP", "IBN", "VP", "VN", "IBN", "IBN"]
E_STRIPS = ["VDD", "VDD"]
for net in E_DRAINS:
    E_STRIPS += [net, "VDD"]
E_STRIPS += ["VDD"]
E = row("pmos", ROWS_X, E_Y, 0.6, [
    (5.0, 1.0, E_STRIPS, ["VDD"] + ["VP"] * 18 + ["VDD"]),
])
E_TOP = E_Y + 5.0

# ---- channel 5
CH5_LOW = ladder(E_TOP + 0.8, ["VDD", "IBN", "VN", "VP"])
CH5_HIGH = ladder(E_TOP + 0.8 + 4 * PITCH_T, ["PDB", "PD"])

# ---- row F: power-down PMOS
F_Y = CH5_HIGH["PD"] + 0.8
F = row("pmos", ROWS_X, F_Y, 0.8, [
    (0.5, 0.13, ["VP", "VDD"], ["PDB"]),                     # MPD1
    (1.0, 0.13, ["VBPR", "VDD"], ["PDB"]),                   # MPD2
    (4.0, 0.5, ["VDDR", "VDD"], ["PD"]),                     # MPD
])
F_TOP = F_Y + 4.0

# ---- channel 6 and the top well tie
CH6_LOW = ladder(F_TOP + 0.8, ["VDD", "VP", "VBPR", "VDDR"])
NTAP2_Y = CH6_LOW["VDDR"] + 0.8
TOP_Y = NTAP2_Y + 1.0 + 1.3

# ==============================================================================
# Device wiring
# ==============================================================================
for m in A:
    connect(m, (CH1_LOW, CH0_HIGH | {"S": CH0_LOW["S"], "PD": CH0_LOW["PD"]}))
for m in B:
    connect(m, (CH2_LOW, CH1_HIGH))
for m in C:
    connect(m, (CH3_LOW, CH2_HIGH))
for m in D:
    connect(m, (CH4_LOW, CH3_HIGH))
for m in E:
    connect(m, (CH5_LOW, CH4_HIGH))
for m in F:
    connect(m, (CH6_LOW, CH5_HIGH))

# MS1: source and drain up to channel 0, gate up through a poly stub
for xc, net in (MS1_SRC, MS1_DRN):
    rect("Metal1", net, xc - STRIP / 2, MS1_Y + 0.02, xc + STRIP / 2, CH0_LOW[net] + 0.105)
    via("Metal1", "Metal2", net, xc, CH0_LOW[net])
MS1_GATE_X = MS1_X + 20.0
rect("GatPoly", "PD", MS1_GATE_X - 0.25, MS1_Y + 0.3, MS1_GATE_X + 0.25, CH0_LOW["PD"])
gate_via("PD", MS1_GATE_X, CH0_LOW["PD"])

# ==============================================================================
# Channel tracks (Metal2), each from its trunk to the last device on it
# ==============================================================================
TRACKS = [
    # net      y      x1       x2
    ("VDDSU",  5.80,  43.455,  79.935),
    ("S",      7.00,  39.205,  46.950),
    ("PD",     8.20,  44.055,  59.345),
    ("VN",     9.40,  40.455,  50.605),
    ("PDB",   10.00,  44.655,  55.280),
    ("VN",    15.60,  40.455,  52.395),
    ("VSS",   16.20,  36.855,  55.025),
    ("S",     17.40,  42.855,  49.915),
    ("VDDSU", 18.60,  43.455,  46.695),
    ("ATS",   19.20,  39.255,  55.535),
    ("NSB",   19.80,  35.055,  54.515),
    ("VSS",   20.40,  36.855,  62.925),
    ("VN",    21.00,  40.455,  60.645),
    ("VN",    27.60,  40.455,  52.635),
    ("VP",    28.20,  41.655,  56.295),
    ("NS",    28.80,  34.455,  57.675),
    ("AS2",   29.40,  36.255,  61.335),
    ("ATS",   30.00,  39.255,  59.955),
    ("AS1",   30.60,  35.655,  58.575),
    ("VSS",   31.20,  36.855,  63.615),
    ("VSS",   31.80,  36.855,  55.135),
    ("VREF",  32.40,  50.405,  51.575),
    ("X",     33.00,  48.625,  53.355),
    ("VSS",   39.60,  36.855,  55.575),
    ("AS1",   40.20,  35.655,  53.795),
    ("AS2",   40.80,  36.255,  52.015),
    ("AM",    41.40,  38.655,  52.915),
    ("VBPR",  42.00,  38.055,  51.135),
    ("AM",    47.90,  38.655,  54.285),
    ("VDD",   54.50,  37.455,  52.215),
    ("AM",    55.10,  38.655,  54.975),
    ("VBPR",  55.70,  38.055,  50.835),
    ("VDD",   56.30,  37.455,  73.605),
    ("VP",    56.90,  41.655,  72.225),
    ("VDD",   63.50,  37.455,  74.295),
    ("IBN",   64.10,  49.165,  71.535),
    ("VN",    64.70,  40.455,  66.015),
    ("VP",    65.30,  41.655,  63.255),
    ("PDB",   65.90,  44.655,  48.560),
    ("PD",    66.50,  44.055,  50.355),
    ("VDD",   72.10,  37.455,  50.795),
    ("VP",    72.70,  41.655,  46.695),
    ("VBPR",  73.30,  38.055,  48.305),
    ("VDDR",  73.90,  33.855,  49.915),
]
for net, y, x1, x2 in TRACKS:
    rect("Metal2", net, x1, y - 0.1, x2, y + 0.1)
    if net in TRUNK_X:
        via("Metal2", "Metal3", net, TRUNK_X[net], y)
FIRST = {net: (y, x1, x2) for net, y, x1, x2 in reversed(TRACKS)}

# ==============================================================================
# Substrate and well ties
# ==============================================================================
# bottom substrate tie under the whole cell
TAP_X1 = 0.0
cell.pcell("ptap1", TAP_X1, TAP_Y, w=f"{RIGHT_X - TAP_X1:.2f}u", l="1u")
tie_via("VSS", "Metal1", TRUNK_X["VSS"], TAP_Y + 0.5)
rect("Metal1", "VSS", TAP_X1 + 0.21, TAP_Y + 0.08, RIGHT_X - 0.21, TAP_Y + 0.92)

# substrate tie under the amplifier's channel, from the VSS trunk to the row's end
PT_X1 = TRUNK_X["VSS"] - 0.5
cell.pcell("ptap1", PT_X1, PTAP_Y, w=f"{RIGHT_X - PT_X1:.2f}u", l="1u")
rect("Metal1", "VSS", PT_X1 + 0.21, PTAP_Y + 0.08, RIGHT_X - 0.21, PTAP_Y + 0.92)
tie_via("VSS", "Metal1", TRUNK_X["VSS"], PTAP_Y + 0.5)

# substrate tie up the right side of rows A to C
# Row B's bottom edge lies 20.8 um from the bottom tie and 21.0 um from the one above, over the
# 20 um of LU.b, so a tie runs up the rows' right side, 18.2 um from row B's far end.
LU_B_UM = 20.0
VT_X = B[-1].x2 + 0.8
VT_Y1, VT_Y2 = A_Y, PTAP_Y - 0.4
cell.pcell("ptap1", VT_X, VT_Y1, w="1u", l=f"{VT_Y2 - VT_Y1:.2f}u")
rect("Metal1", "VSS", VT_X + 0.08, VT_Y1 + 0.21, VT_X + 0.92, PTAP_Y + 0.5)
# pSD over the gap to the tie above, which would otherwise leave the two pSD edges too close
cell.rect("pSD", VT_X - 0.03, VT_Y2 - 0.1, VT_X + 1.03, PTAP_Y + 0.1)
assert B[0].x1 + LU_B_UM > VT_X and max(m.x2 for m in A + C) < VT_X - 0.8

# the PMOS rows' well, tied at its bottom and top edges to VDD
WELL_X1, WELL_X2 = ROWS_X - 1.8, RIGHT_X
cell.rect("NWell", WELL_X1, WELL_Y, WELL_X2, TOP_Y)
for ty in (NTAP_Y, NTAP2_Y):
    nx1, nx2 = WELL_X1 + 1.3, WELL_X2 - 1.3
    cell.pcell("ntap1", nx1, ty, w=f"{nx2 - nx1:.2f}u", l="1u")
    rect("Metal1", "VDD", nx1 + 0.21, ty + 0.08, nx2 - 0.21, ty + 0.92)
    via("Metal1", "Metal2", "VDD", nx1 + 0.6, ty + 0.5)
    via("Metal2", "Metal3", "VDD", TRUNK_X["VDD"], ty + 0.5)
    rect("Metal2", "VDD", TRUNK_X["VDD"] - 0.145, ty + 0.4, nx1 + 0.745, ty + 0.6)

# MS1's well tie, under the VDD trunk
tie_via("VDD", "Metal1", TRUNK_X["VDD"], MS1_NTAP_Y + 0.5)

# ==============================================================================
# Resistors: RD (VREF string), RDEG and RS, rppd 0.5u wide in one row
# ==============================================================================
# The VREF units are three segments of 25u each, drawn alike side by side; RDEG is four of
# 18.5u, RS one of 15.5u. Dummies, shorted to VSS, close each group.
R_PITCH = 0.8
R_GROUP_GAP = 1.4
R_Y = 6.5
R_X0 = 1.0
R_GROUPS = [("RD", 9, 25.0), ("RDEG", 4, 18.5), ("RS", 1, 15.5)]
res = []
x = R_X0
for kind, count, length in R_GROUPS:
    for unit in ["dummy"] + [kind] * count + ["dummy"]:
        cell.pcell("rppd", x, R_Y, w="0.5u", l=f"{length}u")
        res.append((x, unit, length))
        x += R_PITCH
    x += R_GROUP_GAP - R_PITCH


def rhead(i, top):
    x, _, length = res[i]
    y = R_Y + length + 0.28 if top else R_Y - 0.28
    return x + 0.25, y


def rstrap(i, j, top, net):
    xa, y = rhead(i, top)
    xb, _ = rhead(j, top)
    rect("Metal1", net, xa - 0.23, y - 0.15, xb + 0.23, y + 0.15)


def rterm(i, top, net, stub_y):
    """Head of unit i to the net's trunk: Metal2 down or up to stub_y, then across."""
    x, y = rhead(i, top)
    rect("Metal1", net, x - 0.23, y - 0.15, x + 0.23, y + 0.15)
    via("Metal1", "Metal2", net, x, y)
    rect("Metal2", net, x - 0.1, y, x + 0.1, stub_y)
    tx = TRUNK_X[net]
    rect("Metal2", net, x - 0.1, stub_y - 0.1, tx + 0.145, stub_y + 0.1)
    via("Metal2", "Metal3", net, tx, stub_y)


# dummies
for i, (x, kind, length) in enumerate(res):
    if kind == "dummy":
        rect("Metal1", "VSS", x + 0.02, TAP_Y + 0.5, x + 0.48, R_Y + length + 0.43)

# VREF string: VDDR - RD1 - VREF - RD2 - rd - RD3 - VSS, serpentine over units 1..9
rd_units = [i for i, (_, kind, _) in enumerate(res) if kind == "RD"]
for k in range(8):
    net = {2: "VREF", 5: "rd"}.get(k, f"rd{k}")
    rstrap(rd_units[k], rd_units[k + 1], k % 2 == 0, net)
# last RD unit (top) joins the dummy after it
rstrap(rd_units[8], rd_units[8] + 1, True, "VSS")

rdeg_units = [i for i, (_, kind, _) in enumerate(res) if kind == "RDEG"]
for k in range(3):
    rstrap(rdeg_units[k], rdeg_units[k + 1], k % 2 == 0, f"rdeg{k}")
rs_unit = [i for i, (_, kind, _) in enumerate(res) if kind == "RS"][0]

# heads to trunks; bottom stubs step down from right to left so that none crosses another
rterm(rs_unit, False, "NSB", R_Y - 1.0)
rterm(rdeg_units[3], False, "AS2", R_Y - 1.6)
rterm(rdeg_units[0], False, "AS1", R_Y - 2.2)
rterm(rd_units[0], False, "VDDR", R_Y - 2.8)
rterm(rs_unit, True, "NS", R_Y + 15.5 + 1.0)
# VREF is the top junction of units 3 and 4; its stub runs on into MA2's gate track
x, y = rhead(rd_units[2], True)
vy = CH2_HIGH["VREF"]
assert vy > y + 0.4
via("Metal1", "Metal2", "VREF", x, y)
rect("Metal2", "VREF", x - 0.1, y, x + 0.1, vy)
rect("Metal2", "VREF", x - 0.1, vy - 0.1, FIRST["VREF"][1] + 0.2, vy + 0.1)

# ==============================================================================
# CC: 30u x 30u cap_cmim, top plate VBPR, bottom plate VDD
# ==============================================================================
CC_X, CC_Y = 1.0, R_Y + 25.0 + 4.0
cell.pcell("cmim", CC_X, CC_Y, w="30u", l="30u")


def plate_to_trunk(layer, net, x0, y1, y2, overhang):
    """A plate's strap on LAYER from x0 to its net's trunk, stacked down to Metal3 there."""
    x, y = TRUNK_X[net], (y1 + y2) / 2
    cell.rect(layer, x0, y1, x + overhang, y2)
    cell.via("Metal3", layer, x, y)
    cell.rect("Metal4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


# top plate out to the right, clear of the bottom plate's ring
plate_to_trunk("TopMetal1", "VBPR", CC_X + 25.0, CC_Y + 20.0, CC_Y + 22.0, 0.82)
# bottom plate: Metal5 out to the VDD trunk
plate_to_trunk("Metal5", "VDD", CC_X + 29.0, CC_Y + 5.0, CC_Y + 7.0, 0.35)

# ==============================================================================
# Trunks (Metal3), one per net, bottom to top
# ==============================================================================
TRUNK_Y = {
    "VDDR":  ( 3.60, 74.00),
    "NS":    (22.90, 28.90),
    "NSB":   ( 5.40, 19.90),
    "AS1":   ( 4.20, 40.30),
    "AS2":   ( 4.80, 40.90),
    "VSS":   ( 0.40, 43.40),
    "VDD":   ( 3.25, 75.30),
    "VBPR":  (41.90, 73.40),
    "AM":    (41.30, 55.20),
    "ATS":   (19.10, 30.10),
    "VN":    ( 9.30, 64.80),
    "VP":    (28.10, 72.80),
    "S":     ( 6.90, 17.50),
    "VDDSU": ( 5.70, 18.70),
    "PD":    ( 8.10, 66.60),
    "PDB":   ( 9.90, 66.00),
}
for net, (y1, y2) in TRUNK_Y.items():
    rect("Metal3", net, TRUNK_X[net] - 0.1, y1, TRUNK_X[net] + 0.1, y2)

# ==============================================================================
# Ports and probed nets
# ==============================================================================
# VN, VP and VREF are labelled too: the benches set nodes and print voltages on them.
for net in ("VDD", "VSS", "VDDSU", "PD", "PDB", "VBPR", "VN", "VP"):
    cell.label("Metal3", net, TRUNK_X[net], sum(TRUNK_Y[net]) / 2)
y, x1, x2 = FIRST["IBN"]
cell.label("Metal2", "IBN", (x1 + x2) / 2, y)
for net in ("X", "VREF"):
    y, x1, x2 = FIRST[net]
    cell.label("Metal2", net, (x1 + x2) / 2, y)

cell.write(out)
