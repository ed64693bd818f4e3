#------------------------------------------------------------------------------
# draw.py   PCell placement, wires and labels for the cell scripts
#------------------------------------------------------------------------------
"""Shared drawing calls for the ILO-RCN cell scripts (layout/ilorcn_*.py).

Each cell script places the kit's PCells (library SG13_dev) one at a time and draws the few
wires that its cell needs; this module only opens the library, places a PCell, draws a
rectangle, a via stack or a port label, and writes the GDS. Coordinates are in um.
Run a cell script as: klayout -zz -r layout/ilorcn_NAME.py -rd out=build/gds/ilorcn_NAME.gds
with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout (make layout does this).
"""
import klayout.db as db

# GDS layer/datatype of the drawing layers used here (kit's sg13g2.map)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "pSD": (14, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "prBoundary": (189, 4),
}
# port labels: text on the metal's own pin layer, in the top cell
LABEL_DT = 25


class Cell:
    """One top cell: PCells placed by name, wires as rectangles, labels on metal."""

    def __init__(self, name):
        self.lib = db.Library.library_by_name("SG13_dev")
        if self.lib is None:
            raise SystemExit("SG13_dev PCell library not found: set KLAYOUT_PATH to the kit's klayout folder")
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)

    def layer(self, name, datatype=None):
        lay, dt = LAYERS[name]
        return self.ly.layer(lay, dt if datatype is None else datatype)

    def pcell(self, kind, x, y, rot=0, mirror=False, **params):
        """Place PCell KIND with string parameters (units included: w="2u"), origin at (x, y)."""
        decl = self.lib.layout().pcell_declaration(kind)
        if decl is None:
            raise SystemExit(f"no PCell {kind} in SG13_dev")
        known = {p.name for p in decl.get_parameters()}
        bad = set(params) - known
        if bad:
            raise SystemExit(f"PCell {kind}: unknown parameters {sorted(bad)}")
        cid = self.ly.add_pcell_variant(self.lib, decl.id(), params)
        trans = db.DCplxTrans(1.0, rot, mirror, x, y)
        return self.top.insert(db.DCellInstArray(cid, trans))

    def bbox(self, inst):
        """Bounding box of a placed instance, in um."""
        return inst.dbbox()

    def shapes_of(self, inst, name):
        """Boxes (um, top-cell coordinates) of layer NAME inside a placed instance."""
        li = self.layer(name)
        out = []
        it = self.ly.begin_shapes(inst.cell, li)
        while not it.at_end():
            out.append(it.shape().dbbox().transformed(inst.dcplx_trans * it.dtrans()))
            it.next()
        return out

    def rect(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, bottom, top, x, y, cols=1, rows=1):
        """A via_stack PCell centred near (x, y) from layer BOTTOM to TOP."""
        return self.pcell("via_stack", x, y, b_layer=bottom, t_layer=top,
                          vn_columns=cols, vn_rows=rows)

    def label(self, metal, text, x, y):
        lay, _ = LAYERS[metal]
        self.top.shapes(self.ly.layer(lay, LABEL_DT)).insert(db.DText(text, db.DTrans(x, y)))

    def write(self, path):
        self.ly.write(path)
