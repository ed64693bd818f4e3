# Layout of the core

Every analog block of ILO-RCN is drawn: the LNA, the quad, the tail cell (the tail MT with its
V/R reference MR, the loads RL with the R_R string, Cct), the bias reference and the power
switches, each by a short KLayout script under layout/ that places the kit's PCells (library
SG13_dev) one at a time and draws the few wires that its cell needs. layout/ilorcn_core.py then
reads the five cells' GDS, flattens each into the core with its port labels removed, places them
and draws the wires between them by hand, net by net, from the cells' port labels. The coils stay
lumped outside the core. `make layout` writes build/gds/CELL.gds, which is never committed, and
`make pex` the extracted netlists that every configuration simulates.

Figure 1 shows the assembled core and Figures 2 to 6 its cells (`make layout-png`,
layout/plot_layout.py, from the GDS, with rulers in um).

![ilorcn_core](img/layout_ilorcn_core.png)

Figure 1. ilorcn_core, 243.5 um x 134.0 um: the RF band along the bottom edge (LNA, quad, tail
cell), the power switches over the LNA and the bias beside them, the channel of Metal4 tracks
between the bands.

![ilorcn_lna](img/layout_ilorcn_lna.png)

Figure 2. ilorcn_lna: Cdc on the left, M1 and its replica on one row in a ptap1 ring, Cex below,
Cd right, the Metal5 VSS strap to the landing of Ls at the bottom edge.

![ilorcn_quad](img/layout_ilorcn_quad.png)

Figure 3. ilorcn_quad: the 2x4 common centroid of the switch halves with dummies at the row ends,
in its n-well and ntap1 ring, with the well carried under the LO lines and a ptap1 ring outside.

![ilorcn_mixio](img/layout_ilorcn_mixio.png)

Figure 4. ilorcn_mixio: the PMOS row (dummies, MT, MR at the centroid, MT, dummies) in its
well ring over the rppd row of R_R and RL, Cct on the right.

![ilorcn_bias_ref](img/layout_ilorcn_bias_ref.png)

Figure 5. ilorcn_bias_ref: constant-gm core, start-up, IBN mirror, VREF string, error amplifier, CC.

![ilorcn_pwr](img/layout_ilorcn_pwr.png)

Figure 6. ilorcn_pwr: the 2 pF tail cap on the left, the switch rows at the lower right, the six
rppd pieces of the two filters above them.

## 1. Floorplan and pins

The RF band runs along the bottom edge, where the coils land. The LNA sits at the left with S
and the VSS landing of Ls on its lower edge, IN on its left and D on its right; the quad follows
with SA and SB facing the LNA, and the tail cell with CT on its Cct. The power switches stand over
the LNA's top edge, where G, VBN and IBN leave the LNA, so that G, the LNA's RF gate node,
carries 25 fF of wiring (2.4 fF of it to VBN). The bias stands beside them. Between the bands a
channel of Metal4 tracks carries the nets between cells, with Metal5 crossing it; VSS is a
Metal1 rail along the bottom edge and a Metal1 line under the upper band, joined at the left
edge, and VDD a channel track. Table 1 lists the pins.

| Pin | Edge | Layer | Note |
|---|---|---|---|
| RFIN, IN | left | Metal5 | Lg lands between them; RFIN is the macro's RF pin |
| S, VSS | bottom, under the LNA | Metal5, TopMetal1 | Ls lands between them; this VSS landing is the LNA's |
| D | bottom | TopMetal1 | the transformer's primary |
| SB, SA, VDD, CT | bottom | TopMetal1 | the secondary and its centre tap, the primary's supply |
| LOP, LON | right | Metal4 | over the quad's and the tail cell's wells |
| QIFP, QIFN, IFP, IFN | right | Metal4, Metal2 | joined one level up (the nf bench meters the switch channels between them) |
| VBPR, GR | right | Metal4 | joined one level up (benches/vrloop.sp breaks the V/R loop between them) |
| VDDB, VDDSU | top | Metal5 | the bias reference's supply and start-up branch, joined to VDD one level up |
| EN_PD, EN_FC | left | Metal4 | from the sequencer's kit buffers |
| VSS | bottom | Metal1 | the rail |

The core's top cell also labels three inner nets by their names in the extracted netlist (xb_vn,
xb_vp, vbp), on which the start-up and loop benches set nodes.

## 2. Checks and rows of the drawn cells

Each drawn cell has its own configuration of kind analog (signoff/ilorcn_lna.toml,
ilorcn_quad.toml, ilorcn_mixio.toml, ilorcn_bias.toml, ilorcn_pwr.toml) that CI runs: zero errors
in the kit's KLayout DRC deck, an LVS match (Magic and Netgen), capacitance-only extraction, and
one row on the block alone at the five corners on the extracted cell, whose bench instantiates the
neighbour cells' schematics around it. The specification's configuration lists the core as its
drawn leaf (signoff/parts/drawn.toml), so its rows run on the extracted core. Table 2 gives the
figures of `signoff run` of each configuration in the CI run of commit 01ea7bb (2026-12-25), the
core's from its DRC, LVS and extraction in the same run. `make lu-check` (layout/lu_check.py, part
of `make test`) judges the kit's latch-up rule LU.b as written, on every part of each NMOS active
of each drawn cell and of the core: the kit's deck passes an active of which any part lies within
20 um of a substrate tie.

| Cell | Area (um2) | Wiring, merged (fF) | Row | Limit | Worst (corner) |
|---|---|---|---|---|---|
| ilorcn_core | 32642 | 771.5 | the specification's rows | | |
| ilorcn_lna | 2518 | 60.0 | lna_s11 | at most -9 dB | -11.60 dB (ff_hot) |
| ilorcn_quad | 2034 | 188.3 | quad_channel_share | at least -8 dB | -7.25 dB (ss_hot) |
| ilorcn_mixio | 2592 | 83.1 | tail_ratio | 0.95 to 1.05 | 0.964 (ss_cold) |
| ilorcn_bias_ref | 6352 | 217.4 | bias_cell_startup | 0.99 to 1.01 | 0.999999 |
| ilorcn_pwr | 2148 | 61.5 | pwr_pd_current | at most 0.03 uA | 0.00695 uA (ff_hot) |

The quad's area grew from 1685 um2 with its ptap1 ring and the well carried under its LO lines.
The quad's matching, the LNA's RF nets, the tail cell's arrays and the bias's matched pairs are
described in doc/blocks/mixer.md, doc/blocks/lna.md and doc/blocks/bias.md.

## 3. Extracted netlist

`make pex` runs Magic's extraction (`signoff extract signoff/parts/extract.toml CELL`, build/extracted)
and merges the fingers of each MOS back into one multi-finger device (layout/pex_merge.py, tests
in tests/test_pex_merge.py): fingers that share model, gate, bulk, length, finger width and the
pair of source and drain nets become one instance with w the sum, ng the count, and the junction
areas and perimeters of the layout summed per net. The configurations name the merged netlist
as each drawn cell's `extracted` netlist (signoff/parts/drawn.toml), and the sign-off checks that
it matches the schematic and holds at least half of Magic's capacitance.

The merge also folds the floating islands. An island is a net that Magic ties to ground through
its 1e15 ohm Rfloat and that no device, no other element and no port of the cell reaches. Its
capacitors C_i to nets i are replaced by C_i*C_j/sum(C) between each pair (the star-mesh
transform, exact for capacitors). In the drawn cells every island is the wiring piece of an rppd
body, one for each resistor, dummies included. The piece couples strongly to VSS and weakly to
the resistor's two pins, and folding it removes nearly all of its capacitance. That capacitance
is already simulated, because the kit's rppd model carries its own body capacitance to the body
pin (postsim=0). Every other wiring capacitor is kept unchanged, and so is every Rfloat on
a net that another element reaches (the quad's untied substrate) or on a port. A port reached
only by capacitors is never folded, because the level above drives it. Table 3 lists the
islands and the wiring capacitance before and after the merge (`make pex` on commit 28cd1bd,
with the same netlists once ports were exempted, on commit 5ed16b2 for the two cells that the
rebalanced core redrew, and on commit d9bc049 for ilorcn_pwr).

| Cell | Islands folded | Wiring, Magic (fF) | Wiring, merged (fF) |
|---|---|---|---|
| ilorcn_lna, Cd 13.5u (28cd1bd) | 1 (the replica's rppd XRT) | 55.9 | 55.8 |
| ilorcn_lna, Cd 10.4u (5ed16b2) | 1 | 55.5 | 55.4 |
| ilorcn_lna, replica on M1's row (935970d) | 1 | 60.2 | 60.2 |
| ilorcn_quad | 0 | 186.7 | 186.7 |
| ilorcn_bias_ref | 20 (the RD, RDEG and RS units and their dummies) | 275.2 | 218.8 |
| ilorcn_bias_vr, units 2u x 3.1u (28cd1bd) | 22 (the twenty R_R units and two dummies) | 37.3 | 19.0 |
| ilorcn_bias_vr, units 1.7u x 3.1u (5ed16b2) | 22 | 33.3 | 17.0 |
| ilorcn_pwr (d9bc049) | 6 (the rppd pieces of the gate feed and the tail filter) | 77.5 | 61.8 |

Last, the merge leaves out every device whose terminals are all on one net (the shorted dummies,
which carry nothing) and every wiring capacitor under 0.05 fF. In the assembled core these small
capacitors were 538 of 809, 3.2 fF of 808 fF (0.4%), and with the dummies they took conv at tt
from 105.7 s to 89.5 s at the same gain (17.16 dB). The core keeps 771.5 of Magic's 865.9 fF.
The ilorcn_bias_vr rows of Table 3 are from before the re-cut, which moved its devices into
ilorcn_mixio.

The sign-off refuses a netlist that keeps under half of the wiring that Magic finds. The body
pieces grow with the rppd's area, so R_R units of 2u x 3.7u (the same resistance as 1.7u x 3.1u)
left 19.05 of 40.78 fF and were refused; the narrower units keep 51%.

Folding the 42 islands of the bias cells took conv at tt from 196 s to 157 s with the same gain
(14.789 dB, `signoff sim signoff/ilorcn.toml conv --corner tt`).

The merge is needed for run time. Magic gives every finger its own PSP instance, 104 in the quad
against the schematic's 8, and the conv bench then took 272 s at tt against 88 s merged (both
with the extracted LNA and quad, 2026-12-23). It also changes the figures, because the kit's
model treats one multi-finger device (the form of the schematic and of the kit's PCell) and
twelve or twenty-four one-finger devices differently: the kit's notes give the one-finger form up
to 20% more gate capacitance. Table 4 compares the two forms at tt (`signoff sim ... --corner tt`
with the merged netlist, and with Magic's netlist given in its place; Cex 12u for the macro rows,
12.6u for the cell rows).

| Figure | Merged | One finger an instance |
|---|---|---|
| conv.gain_db, macro, Cex 12u | 14.77 dB | 15.28 dB |
| s11.s11_max_db, macro, Cex 12u | -13.12 dB | -16.71 dB |
| nf.nf_dsb_db (5 MHz), macro, Cex 12u | 9.86 dB | 9.98 dB |
| nf.nf_dsb_1mhz_db, macro, Cex 12u | 12.64 dB | 12.82 dB |
| stab.mu_min, macro, Cex 12u | 1.303 | 1.315 |
| lna_s11.s11_max_db, Cex 12.6u | -17.69 dB | -20.16 dB |
| quad.share_db | -5.62 dB | -6.28 dB |

The macro rows of Table 4 were run with the LNA and the quad extracted and the bias still
schematic.

Table 4 is from an earlier core. On the current core the one-finger form gives the lower
conversion gain and misses the 1 MHz NF row at ss_hot. The merged form is the form of the kit's
PCell and of its model (ng), and it is the one signed off.

## 4. Retuning

Removing the schematic's estimated wire loads and adding the extracted wiring moved the input
match up in frequency. Cex, the tuning capacitor of the match, went from 12u to 12.6u on the
merged netlist (doc/blocks/lna.md, Table 6). The rebalanced core (L1 3.0 nH) then centred Cd at
10.4u on the extracted core, at the corners and the crossings together (doc/blocks/lna.md,
Table 4). At ff_hot the macro's S11 went from -8.95 dB with Cex at 12u (`signoff sim`) to -10.60 dB with 12.6u (CI run of commit 69caebc).

The assembled core needed a second retuning. Its extracted wiring between the cells, and the
secondary's landing on SA and SB through TopMetal1 risers, moved both resonators: on the core
as first assembled the secondary's 1.55 nH gave the 1 MHz NF 12.52 dB at ss_hot. A sweep of the
secondary (l2 1.45 to 1.85 nH, nf at five corners, first floorplan) gave the least worst-corner
NF from 1.75 nH up (12.40 dB at 1.75, 12.39 dB at 1.85), and the secondary is now 1.8 nH. Table 5
gives Cd on the final core with l2 1.8 nH (`signoff sim signoff/ilorcn.toml nf`, extracted core of
commit 49d5276 rebuilt at each Cd, 2026-12-24).

| Cd | 1 MHz NF, worst (corner) | 5 MHz NF, worst (corner) | implied gain, least (corner) | linear input, least (corner) |
|---|---|---|---|---|
| 10.1u | 12.17 dB (ss_hot) | 9.90 dB (ss_hot) | 15.37 dB (ff_hot) | 37.8 mV (ss_cold) |
| 10.4u | 12.24 dB (ss_hot) | 9.94 dB (ss_hot) | 15.88 dB (ff_hot) | 38.6 mV (ss_cold) |
| 10.7u | 12.49 dB (ss_hot) | 10.12 dB (ss_hot) | 16.29 dB (ff_hot) | 40.6 mV (ss_cold) |

Cd stays at 10.4u, which balances the slow corners' noise against the fast corners' gain; the
crossings at 10.4u give 11.75 dB at worst (ss_highv_cold).

## 5. Ground return

The LNA's VSS is Metal5 over its ring, its replica and Cd, with one TopMetal1 landing for the
ground end of Ls beside S on the core's bottom edge, and the rest of the core's VSS reaches that
landing through the Metal1 rail. The extraction is capacitance only, so the inductance of the
ground return is not in the core's netlist. `make vss-return` (mk/vssret.mk, char/vssret.toml)
runs s11 and conv with an inductor Lret between the macro's VSS pin and the board's ground, shared
by Ls's return and every other current of the macro. Table 6 gives the run of commit 01ea7bb
(extracted core, 2026-12-25) at tt and at the corners of least gain and worst S11 (ff_hot) and of
worst noise (ss_hot).

| Corner | Lret | S11, worst 5.4 to 5.6 GHz (dB) | conv gain, 5 MHz IF (dB) |
|---|---|---|---|
| tt | none (1 fH) | -17.77 | 17.06 |
| tt | 50 pH | -16.92 | 17.02 |
| tt | 100 pH | -15.90 | 16.97 |
| ff_hot | none (1 fH) | -11.53 | 15.79 |
| ff_hot | 50 pH | -11.03 | 15.60 |
| ff_hot | 100 pH | -10.47 | 15.40 |
| ss_hot | none (1 fH) | -16.98 | 16.25 |
| ss_hot | 50 pH | -17.76 | 16.37 |
| ss_hot | 100 pH | -18.41 | 16.48 |

The return's inductance adds to Ls (1.9 nH), so 100 pH moves the match by about 5% of the
degeneration: S11 worsens by 1.1 dB at ff_hot and improves at ss_hot, where the match sits on
the other side of the band, and the gain moves by 0.4 dB at most. Every figure keeps the S11 row
(-8 dB) with 2.5 dB to spare and the gain rows (10 dB, 15 dB stretch) at 100 pH. A package or
board that puts more than about 100 pH in the return should be recentred with Cex.

## 6. Planted layout fault

tests/faults/lna_feeds_stacked.patch is a deliberate slip in layout/ilorcn_lna.py: the LNA's S
and D ports carried out to the coils' side as wide feeds stacked on Metal4 and Metal5. DRC and
LVS pass, but the 50 um by 12 um overlap adds about 41 fF between D and S, the drain's signal
reaches the degeneration node, and the input match fails. The [[fault]] of
signoff/ilorcn_lna.toml rebuilds the cell's extraction on the patched copy and expects the row
lna_s11 to fail. The CI run of commit 69caebc caught it (faults: 1 of 1); the patched copy read -8.26 dB at ff_hot.
The patch was regenerated for the redrawn cell of commit 935970d, whose feeds leave past its right
edge. There the overlap adds 40.7 fF between D and S (49.5 against 8.7 fF), DRC and LVS still
pass on the patched copy, and the row reads -6.55 dB at ff_hot (`signoff run
signoff/ilorcn_lna.toml -j 2`, faults: 1 of 1).
On the bench with the real bias (commit 2acbf04, `signoff sim` at ff_hot on a patched copy) it reads -7.80 dB.
