# ------------------------------------------------------------------------------
# lu_check.py   Latch-up rule LU.b on every part of each NMOS active
# ------------------------------------------------------------------------------
# The kit's deck flags an active only when no part of it lies within 20 um of a substrate tie, so
# a tall row with one edge near a tie passes there. Here each part is judged, one cell at a time.
import sys

import pya

LU_B_UM = 20.0       # the kit's LU_b value (sg13g2_tech_default.json)
DISK_POINTS = 256    # the 20 um disk as a polygon inside the circle: 3 nm short at most
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)


def layer(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index))


def far_parts(path):
    """Parts of the N+ actives of the top cell of PATH farther than LU_B_UM from every tie."""
    layout = pya.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, one expected")
    top = tops[0]
    activ = layer(layout, top, ACTIV)
    psd = layer(layout, top, PSD)
    outside_wells = pya.Region(top.bbox()) - layer(layout, top, NWELL) \
        - layer(layout, top, PWELL_BLOCK)
    if activ.is_empty():
        raise ValueError(f"{path}: no active area in {top.name}")
    nact = ((activ - psd - layer(layout, top, NSD_BLOCK)) & outside_wells).merged()
    if nact.is_empty():
        return top.name, layout.dbu, None
    ptap = (activ & psd & outside_wells).merged()
    radius = LU_B_UM / layout.dbu
    disk = pya.Polygon.ellipse(pya.Box(-radius, -radius, radius, radius), DISK_POINTS)
    far = (nact - ptap.minkowski_sum(disk)).merged()
    return top.name, layout.dbu, [p.bbox() for p in far.each()]


def main(paths):
    if not paths:
        print("lu_check: no GDS given")
        return 2
    status = 0
    for path in paths:
        try:
            name, dbu, parts = far_parts(path)
        except (RuntimeError, ValueError) as error:
            print(f"lu_check: {error}")
            return 2
        if parts is None:
            print(f"{name}: LU.b has nothing to judge, no N+ active outside the wells")
            continue
        if not parts:
            print(f"{name}: LU.b met, every part of every NMOS active within {LU_B_UM:g} um "
                  "of a tie")
            continue
        status = 1
        print(f"{name}: LU.b missed, {len(parts)} part(s) of NMOS actives farther than "
              f"{LU_B_UM:g} um from every substrate tie:")
        for box in parts:
            c = box.center()
            print(f"  at ({c.x * dbu:.2f}, {c.y * dbu:.2f}) um, "
                  f"{box.width() * dbu:.2f} x {box.height() * dbu:.2f} um")
    return status


sys.exit(main(globals().get("gds", "").split()))
