#------------------------------------------------------------------------------
# ilorcn_quad.py   Common-centroid layout of the PMOS switching quad
#------------------------------------------------------------------------------
# Coordinates are um, the origin at the centre of the array.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

# switch nets: source, drain, gate
SWITCH = {
    "M2": ("SA", "IFP", "LOP"),
    "M3": ("SA", "IFN", "LON"),
    "M4": ("SB", "IFP", "LON"),
    "M5": ("SB", "IFN", "LOP"),
}

# halves by row and column; the lower row mirrors the upper about the channel
ROWS = {
    +1: ["M2a", "M3a", "M4a", "M5a"],
    -1: ["M5b", "M4b", "M3b", "M2b"],
}

# device and array pitch
DEV_W      = 8.46       # Activ of 12 fingers at L = 0.3u
GAP        = 1.04       # Activ to Activ between columns and to the dummies
PITCH      = DEV_W + GAP
X0         = -(3 * PITCH + DEV_W) / 2
DUMMY_W    = 1.66       # Activ of a two-finger dummy

# rows, upper row heights (the lower row is mirrored)
ACT_Y      = 3.35       # Activ edge facing the channel
SBUS_Y     = (2.45, 2.95)
DSTRAP_Y   = (4.35, 5.15)
POLY_Y     = (11.45, 11.95)
GATE_VIA_Y = 11.80
GSTRAP_Y   = (11.60, 12.20)
TAP_Y      = (12.60, 13.60)

# channel lines (Metal2), centres; the mirror exchanges SA/SB and IFP/IFN
LINE_Y     = {"SA": 1.65, "IFP": 0.55, "IFN": -0.55, "SB": -1.65}
LINE_H     = 0.60
S_LINE_X   = (-28.2, 15.5)
IF_LINE_X  = (-16.5, 28.2)

# vertical Metal3 slots within a column: upper row left of centre, lower row right of it
SLOT = {(+1, "S"): 3.63, (+1, "D"): 2.43, (-1, "S"): 4.83, (-1, "D"): 6.03}
VERT_W     = 0.50

# gate lines (Metal2) and their trunks (Metal3)
LO_INNER_Y = 14.50
LO_OUTER_Y = 15.60
LO_H       = 0.60
LO_X       = 19.0
TRUNK_X    = 25.0
TRUNK_W    = 0.60

# n-well tie ring, the well, and the substrate tie ring outside it
RING_X     = (22.18, 23.18)
WELL_X     = 25.80
WELL_Y     = 16.40
SUB_X      = (26.40, 27.40)
SUB_Y      = (17.00, 18.00)


def vertical(c, x, y1, y2, layer="Metal3", width=VERT_W):
    c.rect(layer, x - width / 2, y1, x + width / 2, y2)


def switch_half(c, name, col, side):
    """One 96u half: S strips to a Metal1 bus on the channel side, D strips to a Metal2 strap,
    fingers to a poly bar on the outer side, each net taken by Metal3 to its line."""
    source, drain, gate = SWITCH[name[:2]]
    x = X0 + col * PITCH
    inst = c.pcell("pmos", x, side * ACT_Y, mirror=side < 0, w="96u", l="0.3u", ng="12")
    strips = sorted({(round(b.left, 3), round(b.right, 3)) for b in c.shapes_of(inst, "Metal1")})
    if len(strips) != 13:
        raise SystemExit(f"{name}: expected 13 source/drain strips, found {len(strips)}")

    # sources to the bus
    for left, right in strips[0::2]:
        c.rect("Metal1", left, side * SBUS_Y[0], right, side * ACT_Y)
    c.rect("Metal1", strips[0][0], side * SBUS_Y[0], strips[-1][1], side * SBUS_Y[1])
    sbus_mid = side * sum(SBUS_Y) / 2
    xs = x + SLOT[(side, "S")]
    c.via("Metal1", "Metal3", xs, sbus_mid, cols=2, rows=1)
    c.rect("Metal2", xs - 0.35, sbus_mid - 0.20, xs + 0.35, sbus_mid + 0.20)  # M2.d area
    vertical(c, xs, sbus_mid, LINE_Y[source])
    c.via("Metal2", "Metal3", xs, LINE_Y[source], cols=2, rows=1)

    # drains to the strap
    dstrap_mid = side * sum(DSTRAP_Y) / 2
    c.rect("Metal2", x, side * DSTRAP_Y[0], x + DEV_W, side * DSTRAP_Y[1])
    for left, right in strips[1::2]:
        c.via("Metal1", "Metal2", (left + right) / 2, dstrap_mid, cols=1, rows=2)
    xd = x + SLOT[(side, "D")]
    c.via("Metal2", "Metal3", xd, dstrap_mid, cols=2, rows=1)
    vertical(c, xd, dstrap_mid, LINE_Y[drain])
    c.via("Metal2", "Metal3", xd, LINE_Y[drain], cols=2, rows=1)

    # gate bar, strap and drop to its LO line
    fingers = c.shapes_of(inst, "GatPoly")
    c.rect("GatPoly", min(b.left for b in fingers), side * POLY_Y[0],
           max(b.right for b in fingers), side * POLY_Y[1])
    xc = x + DEV_W / 2
    c.via("GatPoly", "Metal2", xc, side * GATE_VIA_Y, cols=20, rows=1)
    c.rect("Metal2", x, side * GSTRAP_Y[0], x + DEV_W, side * GSTRAP_Y[1])
    gstrap_mid = side * sum(GSTRAP_Y) / 2
    inner = "LON" if side > 0 else "LOP"
    line_y = side * (LO_INNER_Y if gate == inner else LO_OUTER_Y)
    c.via("Metal2", "Metal3", xc, gstrap_mid, cols=2, rows=1)
    vertical(c, xc, gstrap_mid, line_y)
    c.via("Metal2", "Metal3", xc, line_y, cols=2, rows=1)


def dummy(c, x, side, ring_edge):
    """Two-finger dummy with gate, source and drain on the VDD ring."""
    inst = c.pcell("pmos", x, side * ACT_Y, mirror=side < 0, w="16u", l="0.3u", ng="2")
    strips = sorted({(round(b.left, 3), round(b.right, 3)) for b in c.shapes_of(inst, "Metal1")})
    for left, right in strips:
        c.rect("Metal1", left, side * SBUS_Y[0], right, side * ACT_Y)
    c.rect("Metal1", ring_edge, side * SBUS_Y[0], strips[-1][1] if ring_edge < x else strips[0][0],
           side * SBUS_Y[1])
    fingers = c.shapes_of(inst, "GatPoly")
    c.rect("GatPoly", min(b.left for b in fingers), side * POLY_Y[0],
           max(b.right for b in fingers), side * POLY_Y[1])
    xc = x + DUMMY_W / 2
    c.via("GatPoly", "Metal1", xc, side * GATE_VIA_Y, cols=2, rows=1)
    c.rect("Metal1", ring_edge, side * (GATE_VIA_Y - 0.10), xc, side * (GATE_VIA_Y + 0.10))


def main():
    c = draw.Cell("ilorcn_quad")

    # switch halves
    for side, names in ROWS.items():
        for col, name in enumerate(names):
            switch_half(c, name, col, side)

    # dummies at the row ends
    ring_in, ring_out = RING_X
    for side in (+1, -1):
        dummy(c, X0 - GAP - DUMMY_W, side, -ring_in - 0.30)
        dummy(c, -X0 + GAP, side, ring_in + 0.30)

    # n-well and its VDD ring of ntap1
    tap_w = ring_out - ring_in
    c.pcell("ntap1", -ring_out, -TAP_Y[0] + 0.30, w=f"{tap_w:g}u", l=f"{2 * TAP_Y[0] - 0.60:g}u")
    c.pcell("ntap1", ring_in, -TAP_Y[0] + 0.30, w=f"{tap_w:g}u", l=f"{2 * TAP_Y[0] - 0.60:g}u")
    for side in (+1, -1):
        y = TAP_Y[0] if side > 0 else -TAP_Y[1]
        c.pcell("ntap1", -ring_out, y, w=f"{2 * ring_out:g}u", l=f"{TAP_Y[1] - TAP_Y[0]:g}u")
    inset = 0.08
    for sx in (-1, +1):
        c.rect("Metal1", sx * (ring_in + inset), -TAP_Y[1] + inset, sx * (ring_out - inset), TAP_Y[1] - inset)
    for sy in (-1, +1):
        c.rect("Metal1", -ring_out + inset, sy * (TAP_Y[0] + inset), ring_out - inset, sy * (TAP_Y[1] - inset))
    # The well runs on under the LO lines and trunks, so that they face VDD, not the substrate.
    c.rect("NWell", -WELL_X, -WELL_Y, WELL_X, WELL_Y)

    # substrate tie ring of ptap1 outside the well, VSS
    sub_in, sub_out = SUB_X
    sub_bot, sub_top = SUB_Y
    c.pcell("ptap1", -sub_out, -sub_top, w=f"{2 * sub_out:g}u", l=f"{sub_top - sub_bot:g}u")
    c.pcell("ptap1", -sub_out, sub_bot, w=f"{2 * sub_out:g}u", l=f"{sub_top - sub_bot:g}u")
    for x0 in (-sub_out, sub_in):
        c.pcell("ptap1", x0, -sub_bot + 0.30, w=f"{sub_out - sub_in:g}u", l=f"{2 * sub_bot - 0.60:g}u")
    # pSD over the corner gaps, which would otherwise leave the pieces' pSD closer than pSD.b
    for x0 in (-sub_out, sub_in):
        c.rect("pSD", x0 - 0.03, -sub_top, x0 + (sub_out - sub_in) + 0.03, sub_top)
    for sx in (-1, +1):
        c.rect("Metal1", sx * (sub_in + inset), -sub_top + inset, sx * (sub_out - inset), sub_top - inset)
    for sy in (-1, +1):
        c.rect("Metal1", -sub_out + inset, sy * (sub_bot + inset), sub_out - inset, sy * (sub_top - inset))

    # channel lines
    for net, y in LINE_Y.items():
        x1, x2 = S_LINE_X if net in ("SA", "SB") else IF_LINE_X
        c.rect("Metal2", x1, y - LINE_H / 2, x2, y + LINE_H / 2)

    # gate lines: each LO net is inner on one side and outer on the other
    for side in (+1, -1):
        for net in ("LOP", "LON"):
            inner = "LON" if side > 0 else "LOP"
            y = side * (LO_INNER_Y if net == inner else LO_OUTER_Y)
            x1, x2 = (-TRUNK_X - TRUNK_W / 2, LO_X) if net == "LOP" else (-LO_X, TRUNK_X + TRUNK_W / 2)
            c.rect("Metal2", x1, y - LO_H / 2, x2, y + LO_H / 2)

    # gate trunks, LOP on the left, LON on the right
    for net, x, y_top, y_bottom in (("LOP", -TRUNK_X, LO_OUTER_Y, -LO_INNER_Y),
                                    ("LON", TRUNK_X, LO_INNER_Y, -LO_OUTER_Y)):
        vertical(c, x, y_bottom, y_top, width=TRUNK_W)
        c.via("Metal2", "Metal3", x, y_top, cols=2, rows=1)
        c.via("Metal2", "Metal3", x, y_bottom, cols=2, rows=1)

    # port labels
    c.label("Metal2", "SA", S_LINE_X[0] + 0.3, LINE_Y["SA"])
    c.label("Metal2", "SB", S_LINE_X[0] + 0.3, LINE_Y["SB"])
    c.label("Metal2", "IFP", IF_LINE_X[1] - 0.3, LINE_Y["IFP"])
    c.label("Metal2", "IFN", IF_LINE_X[1] - 0.3, LINE_Y["IFN"])
    c.label("Metal3", "LOP", -TRUNK_X, 0.0)
    c.label("Metal3", "LON", TRUNK_X, 0.0)
    c.label("Metal1", "VDD", -(ring_in + ring_out) / 2, 0.0)
    c.label("Metal1", "VSS", 0.0, sum(SUB_Y) / 2)

    c.write(out)


main()
