#------------------------------------------------------------------------------
# ilorcn_pwr.py   Layout of the power switches and bias-line filters
#------------------------------------------------------------------------------
# Coordinates are um, the origin at the lower left corner. The cell is 52.4 um x 41.0 um.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw

c = draw.Cell("ilorcn_pwr")

# outline and supply straps
WIDTH, HEIGHT = 52.4, 41.0
VSS_Y = (0.0, 1.0)
VDD_Y = (40.2, 41.0)

# device rows: NMOS tops and PMOS bottoms face the channel between them
NMOS_TOP   = 5.0
PMOS_BOT   = 10.0
FCI_Y      = 2.3        # NMOS gate contacts and their Metal2 line, under the NMOS row
FCB_Y      = 12.45      # PMOS gate contacts and their Metal2 line, over the PMOS row
CONTACT_Y  = 9.2        # channel gate contacts of the inverters and of XMPC
NTAP_Y     = 13.2
WELL_Y     = (PMOS_BOT - 0.31, NTAP_Y + 1.24)

# Metal2 tracks in the channel
TRACK = {"FCB": 5.75, "EN": 5.75, "PDB": 6.25, "PD": 6.75, "VBP": 7.25,
         "VBPR": 7.75, "VBN": 8.25, "G": 8.75}
TRACK_H = 0.2

# device columns (PCell origin x)
COL = {"inv_pdb": 39.6, "inv_pd": 41.2, "inv_fcb": 42.8, "inv_fci": 44.4,
       "clamp_vbp": 46.0, "bypass_vbp": 47.6, "bypass_g": 49.2, "clamp_g": 50.8}

# cap, and the via stacks beside it to its plates
CAP_X, CAP_Y, CAP = 0.8, 2.2, 36.5
PLATE_VIA_X = 38.6

# resistors
RES_Y     = 15.6        # lower end of every resistor body
RES_PITCH = 1.5
RP_L, RG_L = 23.77, 18.96
RES_X = {"RP4": 43.71, "RP3": 45.21, "RP2": 46.71, "RP1": 48.21, "RG2": 49.71, "RG1": 51.21}


def track(net, x1, x2):
    y = TRACK[net]
    c.rect("Metal2", x1, y - TRACK_H / 2, x2, y + TRACK_H / 2)


def via12(x, y):
    c.via("Metal1", "Metal2", x, y)


def via13(x, y):
    """Metal1 to Metal3, its Metal2 island padded to the minimum area."""
    c.via("Metal1", "Metal3", x, y)
    c.rect("Metal2", x - 0.25, y - 0.15, x + 0.25, y + 0.15)


# ==============================================================================
# Supply straps
# ==============================================================================
# VSS: substrate tie under the NMOS row, Metal1 and Metal2 along the lower edge
c.pcell("ptap1", 0.03, VSS_Y[0] + 0.03, w=f"{WIDTH - 0.06:.2f}u", l="0.94u")
c.rect("Metal1", 0.0, 0.08, WIDTH, 0.92)
c.rect("Metal2", 0.0, 0.1, WIDTH, 0.9)
for k in range(12):
    c.via("Metal1", "Metal2", 1.0 + 4.4 * k, 0.5, cols=4, rows=2)

# VDD: Metal1 and Metal2 along the upper edge, fed by the cap's bottom plate (Metal5)
c.rect("Metal1", 0.0, VDD_Y[0], WIDTH, VDD_Y[1])
c.rect("Metal2", 0.0, VDD_Y[0], WIDTH, VDD_Y[1])
c.rect("Metal5", CAP_X - 0.6, CAP_Y + CAP, CAP_X + CAP + 0.6, VDD_Y[1])
for k in range(9):
    c.via("Metal1", "Metal5", CAP_X + 2.0 + 4.0 * k, sum(VDD_Y) / 2, cols=3, rows=2)

# well tie over the PMOS row, joined to the cap's bottom plate at the cap's edge
NTAP_X1, NTAP_X2 = 38.3, 50.4
c.pcell("ntap1", NTAP_X1, NTAP_Y, w=f"{NTAP_X2 - NTAP_X1:.2f}u", l="1u")
c.rect("NWell", NTAP_X1 - 0.24, WELL_Y[0], NTAP_X2 + 0.24, WELL_Y[1])
c.via("Metal1", "Metal5", PLATE_VIA_X, NTAP_Y + 0.5, cols=2, rows=2)
c.rect("Metal1", PLATE_VIA_X - 0.35, NTAP_Y + 0.08, NTAP_X1 + 1.0, NTAP_Y + 0.92)
c.rect("Metal5", CAP_X + CAP, NTAP_Y + 0.2, PLATE_VIA_X + 0.35, NTAP_Y + 0.8)


# ==============================================================================
# Device columns
# ==============================================================================
def nmos(x, w):
    c.pcell("nmos", x, NMOS_TOP - w, w=f"{w}u", l="0.13u", ng="1")


def pmos(x, w, l):
    c.pcell("pmos", x, PMOS_BOT, w=f"{w}u", l=f"{l}u", ng="1")


def to_vss(x, w):
    """Source strip of an NMOS down to the VSS strap."""
    c.rect("Metal1", x + 0.07, 0.5, x + 0.23, NMOS_TOP - w + 0.1)


def to_vdd(x, w):
    """Source strip of a PMOS up to the well tie."""
    c.rect("Metal1", x + 0.07, PMOS_BOT + w - 0.1, x + 0.23, NTAP_Y + 0.5)


def channel_gate(x, y1, y2):
    """Gate contact left of the poly at CONTACT_Y, its Metal1 from y1 to y2 (the input)."""
    c.rect("GatPoly", x + 0.1, CONTACT_Y - 0.15, x + 0.47, CONTACT_Y + 0.15)
    c.via("GatPoly", "Metal1", x + 0.1, CONTACT_Y)
    c.rect("Metal1", x - 0.05, min(y1, CONTACT_Y - 0.2), x + 0.25, max(y2, CONTACT_Y + 0.2))


def outer_gate(x, y_from, y_contact):
    """Gate poly of a bypass device out to a contact on its gate line (FCI or FCB)."""
    c.rect("GatPoly", x + 0.34, min(y_from, y_contact), x + 0.47, max(y_from, y_contact))
    c.via("GatPoly", "Metal1", x + 0.405, y_contact)
    c.rect("Metal1", x + 0.26, y_contact - 0.165, x + 0.55, y_contact + 0.165)
    via12(x + 0.405, y_contact)


def inverter(x, in_track, out_track):
    """NMOS 0.5u/0.13u under a PMOS 1u/0.3u, gates joined by poly across the channel."""
    nmos(x, 0.5)
    pmos(x, 1.0, 0.3)
    to_vss(x, 0.5)
    to_vdd(x, 1.0)
    c.rect("GatPoly", x + 0.34, NMOS_TOP, x + 0.47, PMOS_BOT)
    channel_gate(x, 5.4, 9.6)

    # drains joined on the right
    c.rect("Metal1", x + 0.58, NMOS_TOP - 0.3, x + 0.91, PMOS_BOT - 0.25)
    c.rect("Metal1", x + 0.75, PMOS_BOT - 0.5, x + 0.91, PMOS_BOT + 0.3)
    if in_track:
        via12(x + 0.1, TRACK[in_track])
    if out_track:
        via12(x + 0.745, TRACK[out_track])


# ---- inverters
x = COL["inv_pdb"]
inverter(x, None, "PDB")
via13(x + 0.1, TRACK["EN"])
c.rect("Metal3", x + 0.0, 0.0, x + 0.2, TRACK["EN"])
c.via("Metal2", "Metal3", x + 0.745, TRACK["PDB"])
c.rect("Metal3", x + 0.645, 0.0, x + 0.845, TRACK["PDB"])
EN_PD_X, PDB_X = x + 0.1, x + 0.745

x = COL["inv_pd"]
inverter(x, "PDB", "PD")
c.via("Metal2", "Metal3", x + 0.745, TRACK["PD"])
c.rect("Metal3", x + 0.645, 0.0, x + 0.845, TRACK["PD"])
PD_X = x + 0.745

x = COL["inv_fcb"]
inverter(x, None, "FCB")
via13(x + 0.1, TRACK["EN"])
c.rect("Metal3", x + 0.0, 0.0, x + 0.2, TRACK["EN"])
EN_FC_X = x + 0.1
# PMOS drain up to the FCB line over the PMOS row
c.rect("Metal1", x + 0.75, PMOS_BOT + 0.8, x + 0.91, FCB_Y + 0.1)
c.rect("Metal1", x + 0.685, FCB_Y - 0.165, x + 0.975, FCB_Y + 0.165)
via12(x + 0.83, FCB_Y)
FCB_X1 = x + 0.83

x = COL["inv_fci"]
inverter(x, "FCB", None)
# NMOS drain down to the FCI line under the NMOS row
c.rect("Metal1", x + 0.58, FCI_Y - 0.1, x + 0.74, NMOS_TOP - 0.3)
c.rect("Metal1", x + 0.515, FCI_Y - 0.165, x + 0.805, FCI_Y + 0.165)
via12(x + 0.66, FCI_Y)
FCI_X1 = x + 0.66

# ---- VBP clamp, PMOS only
x = COL["clamp_vbp"]
pmos(x, 0.5, 0.3)
to_vdd(x, 0.5)
c.rect("GatPoly", x + 0.34, CONTACT_Y, x + 0.64, PMOS_BOT)
channel_gate(x, TRACK["PDB"] - 0.15, CONTACT_Y)
via12(x + 0.1, TRACK["PDB"])
c.rect("Metal1", x + 0.75, TRACK["VBP"] - 0.1, x + 0.91, PMOS_BOT + 0.3)
c.rect("Metal1", x + 0.685, TRACK["VBP"] - 0.105, x + 0.975, TRACK["VBP"] + 0.105)
via12(x + 0.83, TRACK["VBP"])


def bypass(x, w, left_net, right_net):
    """Transmission gate: NMOS under PMOS of the same width, strips joined across the channel."""
    nmos(x, w)
    pmos(x, w, 0.13)
    for strip in (0.07, 0.58):
        c.rect("Metal1", x + strip, NMOS_TOP - w, x + strip + 0.16, PMOS_BOT + w)
    via12(x + 0.15, TRACK[left_net])
    via12(x + 0.66, TRACK[right_net])
    outer_gate(x, NMOS_TOP - w, FCI_Y)
    outer_gate(x, PMOS_BOT + w, FCB_Y)


# ---- bypasses
bypass(COL["bypass_vbp"], 2.0, "VBPR", "VBP")
bypass(COL["bypass_g"], 0.5, "VBN", "G")

# ---- G clamp, NMOS only
x = COL["clamp_g"]
nmos(x, 0.3)
to_vss(x, 0.3)
GC_CONTACT = 5.6
c.rect("GatPoly", x + 0.34, NMOS_TOP, x + 0.47, GC_CONTACT + 0.15)
c.rect("GatPoly", x + 0.1, GC_CONTACT - 0.15, x + 0.47, GC_CONTACT + 0.15)
c.via("GatPoly", "Metal1", x + 0.1, GC_CONTACT)
c.rect("Metal1", x - 0.05, GC_CONTACT - 0.2, x + 0.25, TRACK["PD"] + 0.15)
via12(x + 0.1, TRACK["PD"])
c.rect("Metal1", x + 0.58, NMOS_TOP - 0.3, x + 0.74, TRACK["G"] + 0.1)
c.rect("Metal1", x + 0.515, TRACK["G"] - 0.105, x + 0.805, TRACK["G"] + 0.105)
G_X = x + 0.66

# one pSD over the PMOS row, whose devices sit closer than pSD.b
c.rect("pSD", COL["inv_pdb"] - 0.18, PMOS_BOT - 0.3, COL["bypass_g"] + 0.99, PMOS_BOT + 2.3)

# ---- gate lines of the bypasses
c.rect("Metal2", FCI_X1 - 0.145, FCI_Y - 0.1, COL["bypass_g"] + 0.55, FCI_Y + 0.1)
c.rect("Metal2", FCB_X1 - 0.145, FCB_Y - 0.1, COL["bypass_g"] + 0.55, FCB_Y + 0.1)

# ---- channel tracks
track("FCB", COL["inv_fcb"] + 0.6, COL["inv_fci"] + 0.245)
track("PDB", COL["inv_pdb"] + 0.6, COL["clamp_vbp"] + 0.245)
track("PD", COL["inv_pd"] + 0.6, COL["clamp_g"] + 0.245)
track("VBP", PLATE_VIA_X - 0.35, WIDTH)
track("VBPR", COL["bypass_vbp"] + 0.005, WIDTH)
track("VBN", COL["bypass_g"] + 0.005, WIDTH)
track("G", COL["bypass_g"] + 0.515, WIDTH)
via12(G_X, TRACK["G"])


# ==============================================================================
# Tail cap, VBP on its top plate
# ==============================================================================
c.pcell("cmim", CAP_X, CAP_Y, w=f"{CAP}u", l=f"{CAP}u")
c.rect("TopMetal1", CAP_X + CAP - 1.0, TRACK["VBP"] - 0.82, PLATE_VIA_X + 0.82, TRACK["VBP"] + 0.82)
c.via("Metal2", "TopMetal1", PLATE_VIA_X, TRACK["VBP"], cols=2, rows=2)


# ==============================================================================
# Resistors, straight pieces in series
# ==============================================================================
def resistor(name, length):
    c.pcell("rppd", RES_X[name], RES_Y, w="0.5u", l=f"{length}u")


def head(name, length, top):
    """Metal1 of a piece's head: (x1, y1, x2, y2)."""
    x = RES_X[name]
    if top:
        return x + 0.02, RES_Y + length + 0.13, x + 0.48, RES_Y + length + 0.43
    return x + 0.02, RES_Y - 0.43, x + 0.48, RES_Y - 0.13


def strap(a, b, length, top):
    ax1, y1, ax2, y2 = head(a, length, top)
    bx1, _, bx2, _ = head(b, length, top)
    c.rect("Metal1", min(ax1, bx1), y1, max(ax2, bx2), y2)


def drop(name, net):
    """Lower head of a piece down to its channel track on Metal3."""
    x = RES_X[name] + 0.25
    y = RES_Y - 0.28
    via13(x, y)
    c.rect("Metal3", x - 0.1, TRACK[net], x + 0.1, y)
    c.via("Metal2", "Metal3", x, TRACK[net])


for name in ("RP1", "RP2", "RP3", "RP4"):
    resistor(name, RP_L)
for name in ("RG1", "RG2"):
    resistor(name, RG_L)

strap("RP1", "RP2", RP_L, True)
strap("RP3", "RP2", RP_L, False)
strap("RP4", "RP3", RP_L, True)
strap("RG2", "RG1", RG_L, True)

drop("RP1", "VBPR")
drop("RP4", "VBP")
drop("RG2", "VBN")
drop("RG1", "G")


# ==============================================================================
# Ports
# ==============================================================================
c.label("Metal1", "VSS", WIDTH / 2, 0.5)
c.label("Metal1", "VDD", WIDTH / 2, sum(VDD_Y) / 2)
c.label("Metal3", "EN_PD", EN_PD_X, 1.5)
c.label("Metal3", "PDB", PDB_X, 1.5)
c.label("Metal3", "PD", PD_X, 1.5)
c.label("Metal3", "EN_FC", EN_FC_X, 1.5)
for net in ("VBP", "VBPR", "VBN", "G"):
    c.label("Metal2", net, WIDTH - 0.3, TRACK[net])

c.write(out)
