# Bias: constant-gm reference, start-up, IBN and the V/R tail generator

Cell: `cells/ilorcn_bias_ref.spice`, ports `VDD VDDSU VSS PD PDB IBN VBPR X` (core, start-up,
IBN, VREF, error amplifier). The V/R loop's replica MR and its resistor R_R were a second cell,
ilorcn_bias_vr, until the tail was re-cut: they now lie in ilorcn_mixio, in one array with MT and
one row with RL (doc/blocks/mixer.md, section 5), and the core (ilorcn_core) joins X and VBPR.
The loop is broken on the extracted core between the pins VBPR and GR. The sections before the
layout section describe the loop as it was run before the re-cut, with MR and R_R in
ilorcn_bias_vr (schematic simulations); the same devices now run in the tail cell.

## Topology
- Core: beta multiplier, K = 4. MN1 diode (5u/1u), MN2 (20u/1u) with RS (rppd 0.5u x 15.5u,
  ~13 kohm) in its source, PMOS 1:1 mirror MP1/MP2 (20u/1u); about 10 uA a branch at tt.
  L = 1u for output resistance; moderate inversion keeps Vgs,n + Vsg,p near 0.89 V at ss_cold.
- Start-up, fed only from VDDSU: MS1 (0.15u/40u PMOS, gate PD) weakly pulls the sense node S up;
  while the core is dead (VN low) MS3 (NMOS, gate S) injects VDDSU current into VN; once VN rises,
  MS2 pulls S low and MS3 is off with Vgs ~ -0.35 V. What the branch still draws once started
  is MS1's pull-up, 84 to 238 nA over the corners (under 0.2% of the core's own current). MS4
  holds S low in power-down.
- IBN: MPO (50u/1u) mirrors 2.5x the core branch: 25.8 uA at tt into the LNA's replica diode.
- V/R tail generator: VREF = (2/3)*VDD from three equal rppd units. MR, one unit of MT
  (16u/0.5u), drives X into R_R = 20 segments of RL's geometry (1.7u x 3.1u) in series. An NMOS
  pair MA1 (X) / MA2 (VREF) with a PMOS mirror load forces V(X) = VREF, so I_R = VREF/R_R and
  the tail MT (14 units) carries I_tail = 14*I_R: I_tail*RL = (14/20)*(2/3)*VDD = 0.56 V at
  1.2 V, free of process and temperature because RL/R_R = 1/20 by construction. VREF at 2/3 of
  VDD puts MR's drain near CT (0.6 to 0.9 V), so MR and MT see similar Vsd. The pair's two 1x
  tails (mirrored from VN) are joined by RDEG (rppd ~40 kohm): it sets the amplifier's gm near
  1/(RDEG/2) with no DC drop, and so the loop's unity-gain frequency. CC (cap_cmim 30u x 30u,
  ~1.3 pF, VBPR to VDD) makes VBPR the dominant pole.
- Power-down (PD=1, PDB=0): MPD1 pulls VP to VDD and MND1 pulls VN to VSS (core, IBN and
  amplifier tails off), MPD2 pulls VBPR to VDD (tail off), MPD opens the VREF string, MS1 is off
  and MS4 holds S low. Short-L NMOS switches stacked under RS (MSWC, 8u/0.13u, ~80 ohm, 0.6% of
  RS) and under the amplifier's tails (MSWA, 4u/0.13u): the kit's long-L NMOS leaks ~25 nA/um at
  ff_hot with Vgs = 0 (L = 0.13u: ~4 nA/um), and MN2 alone leaked 0.52 uA before MSWC.

## Figures (schematic)
The start-up and loop figures come from the sign-off benches, run one corner at a time from the
repository root with `signoff sim signoff/ilorcn.toml BENCH --corner NAME`. The others come from
the block runs `signoff sim char/ilorcn_char.toml BENCH --corner NAME` (benches listed in
char/mixer.toml). Table 1 lists them at the five corners, run on 2026-12-23 at commit 5ed16b2 with
the 1.09 mA tail (R_R of 1.7u x 3.1u units, I_R about 78 uA at tt), the bias cells extracted in
the sign-off benches and schematic in the block runs.

Table 1. Bias figures at the five corners.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench, figure |
|---|---|---|---|---|---|---|
| Core's own VDD current at the end of each case over its operating point, worst of three cases | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | startup, iref_ratio |
| Start-up branch current from VDDSU once started, largest of three cases (nA) | 143 | 134 | 84 | 238 | 152 | startup, isu_na |
| Core's own VDD current at its operating point (uA; incl. IBN and I_R) | 153.1 | 116.7 | 145.9 | 164.5 | 204.3 | startup, icore_op |
| EN_PD falling to IBN within 1% of final (us) | 0.179 | 0.263 | 0.229 | 0.140 | 0.124 | startup, startup_ibn_us |
| EN_PD falling to the cell's current within 1% of final, filter not bypassed (us) | 0.664 | 0.900 | 0.802 | 0.538 | 0.488 | startup, startup_cell_us |
| Power-down current, VDD + VDDSU (uA; limit 0.1 at ff_hot) | 0.0005 | 0.00002 | 0.0058 | 0.0003 | 0.054 | startup, ipd_bias_ua (initial point of the PD-release case) |
| Power-down current from a 2 us transient (uA) | 0.0005 | 0.00002 | 0.0058 | 0.0004 | 0.055 | mixer_pd, mix_pd_bias_ua |
| IBN (uA) | 25.8 | 16.3 | 28.0 | 24.5 | 40.4 | mixer_dc, mix_ibn_ua |
| V/R loop phase margin, FC=0 / FC=1 (deg) | 89.2 / 103.0 | 87.9 / 113.5 | 92.3 / 104.3 | 86.5 / 100.7 | 90.5 / 96.3 | vrloop, vr_pm_fc0_deg and vr_pm_fc1_deg |
| V/R loop gain at DC (dB) | 35.2 | 38.3 | 30.5 | 37.6 | 32.0 | vrloop, vr_t0_db_fc0 |
| V/R loop unity gain, FC=0 / FC=1 (MHz) | 21.1 / 7.6 | 19.7 / 9.0 | 14.9 / 5.5 | 29.7 / 10.2 | 22.6 / 7.6 | vrloop, vr_fu_mhz_fc0 and vr_fu_mhz_fc1 |
| PD release to VN within 1% (us), FC stand-in | 0.156 | 0.212 | 0.193 | 0.126 | 0.120 | mixer_supd, bias_vn_start_us |
| PD release to VBP within 1 mV of final (us), FC on | 0.348 | 0.540 | 0.438 | 0.276 | 0.248 | mixer_supd, bias_vbp_settle_us |

The core's own current ends equal to its operating point in every case (within 3e-6), so the
start-up leaves no error of its own. IF common mode and I_tail over the corners are in
doc/blocks/mixer.md (mixer_dc).

mixer_supd (char/mixer/su_pd.sp) stands in for ilorcn_pwr's fast-charge bypass with a
transmission gate on from PD release to 1.5 us. The amplifier pulls VBPR down with at most its
two tail currents (about 2 x 6.5 uA at ss_cold).

MR (and so each unit of MT) is 16u/0.5u: lengthened from 0.4u with MT, so that MT's off-state
leakage in power-down falls by ~20% (doc/blocks/mixer.md); I_R = VREF/R_R does not depend on
MR's size, and the loop's figures above moved by at most 1 degree.

### Mismatch
Each mismatch row holds every one of 30 fixed-seed samples at tt, run with
`signoff sim -j 2 signoff/ilorcn.toml BENCH --corner tt --samples 30`. Table 2 lists the spread
of the samples.

Table 2. Figures that rest on matching, 30 samples at tt.

| Row | Figure | Limit | Least | Largest | Bench |
|---|---|---|---|---|---|
| bias_startup_mc | core's own current over its operating point | 0.99 to 1.01 | 0.999997 | 1.000000 | startup |
| bias_startup_branch_mc | start-up branch current (nA) | at most 500 | 135.6 | 152.6 | startup |
| vr_loop_stability_mc | V/R loop phase margin (deg) | at least 45 | 82.7 | 83.1 | vrloop |
| if_common_mode_mc | IF common mode, LO at its DC level (mV) | 224 to 336 | 262.3 | 280.2 | offset |
| lna_current_mc | LNA current in the primary, LO at its DC level (mA) | 0.35 to 0.65 | 0.433 | 0.620 | offset |

The LNA current spreads with a sigma of 41 uA (8% of 0.51 mA). IBN spreads 3.1% over 30
samples of the startup bench (ibn_fin), so most of it is M1 against its replica, one 6u/0.13u
finger. Its limit is +-30% of the 0.50 mA design value, inside the 0.30 to 0.82 mA over which
the five corners meet every row. A +-20% window would be missed by two samples (0.611 and
0.620 mA).

## Benches
Both benches instantiate the cells themselves: ilorcn_pwr (its inverters from EN_PD and EN_FC,
the VBPR-to-VBP filter and its fast-charge bypass), ilorcn_lna (the replica diode on IBN, with
the source at VSS, the drain at VDD and the input behind 50 ohm), ilorcn_mixio (the tail MT on
VBP) and ilorcn_quad (SA and SB on CT, the LO at its DC level). A change to any of them moves the
figures.
- benches/startup.sp (locked row bias_startup, project row bias_startup_branch): three cases,
  supply ramps of 1 us and 100 us from all-zero nodes and EN_PD released with VDD up from the
  power-down operating point. The locked figure is the bias cell's own VDD current (a 0 V meter
  in its VDD lead, without VDDSU) at the end of each case over the same current at an operating
  point with VDDSU behind 1e12 ohm and nodesets on the core, the ratio farthest from 1. The
  start-up branch's figure is its VDDSU current at the end of each case, the largest of the
  three. A dead or half-started core pulls the first below 1, and an injector left on shows in
  the second. The transient fallback of the operating point is deselected
  (`optran 1 1 1 0 1u 0`), so a failed operating point is an error that voids the run. About
  4 s a corner.
- benches/vrloop.sp (locked row vr_loop_stability): Middlebrook double injection between the
  amplifier's output VBPR and MR's gate, T = (Tv*Ti - 1)/(Tv + Ti + 2) (checked on a loop of
  known gain), with EN_FC low (filter in) and high (filter bypassed by ilorcn_pwr's transmission
  gate). A loop gain that does not start near 0 degrees or crosses unity more than once prints
  -999. About 1.3 s a corner.

Each planted fault of the start-up changes one net name in cells/ilorcn_bias_ref.spice and the
same net in layout/ilorcn_bias_ref.py (MS3_SOURCE, MS2_GATE), so LVS still matches and the
extracted netlist carries the slip; its [[fault]] entry rebuilds the layout and its extraction (`make -s pex`).
Table 3 lists them, each caught by the row of its cause, from
`signoff sim -j 1 signoff/ilorcn.toml startup --corner NAME --samples 0` on a patched copy after
`make layout` there (extracted layout).

Table 3. Planted start-up faults, extracted layout.

| Fault | Effect | Row | Caught at |
|---|---|---|---|
| startup_injector_to_vss | no injection: after PD release the core ends at 0.062 (tt), 0.070 (ss_cold) and 0.067 (ff_cold) of its current; at 105 C leakage starts it | bias_startup | tt, ss_cold, ff_cold |
| startup_shutoff_gate_to_vss | injector never turns off: 5.9 uA (ss_cold) to 39 uA (ff_cold) from VDDSU, 20 uA at tt | bias_startup_branch | every corner |

## Layout
Each leaf cell is drawn by its own script from the kit's PCells (layout/ilorcn_bias_ref.py,
layout/ilorcn_bias_vr.py, built by `make layout` into build/gds/). The wrapper
cells/ilorcn_bias.spice is not drawn. Every port is labelled on metal in the top cell, and so
are VN, VP and VREF, on which the benches set nodes and print voltages.

### Floorplan
ilorcn_bias_ref is 82.4 um x 77.0 um. Its left column holds the resistor row under CC (30u x
30u cap_cmim, top plate VBPR on TopMetal1, bottom plate VDD on Metal5, each reached by a via
stack outside the MIM). The middle holds one vertical Metal3 trunk per net. The right holds the
devices in rows, bottom to top: MS1 (0.15u/40u) in a well strip of its own with a tie under its
whole length, the switches (MS3, MS4, MS2, MND1, then MSWC and MSWA as one three-finger device
on shared VSS strips), the core NMOS, the amplifier NMOS, the substrate and well ties, the
amplifier's PMOS load, the core PMOS with the IBN mirror, and the power-down PMOS. A substrate
tie runs up the right side of the three NMOS rows into the one above them, so that no part of
the core NMOS row lies more than 20 um from a tie (LU.b; its bottom edge is 20.8 um from the
bottom tie and 21.0 um from the one above, its far left end 18.2 um from this one). Each row
takes its sources and drains up on Metal1 and its gates down on poly, to Metal2 tracks in the
channel between rows, and each track ends on the trunk of its net. VDDSU is a port and a net of
its own (MS1's source and MS3's drain only, with its own tracks and trunk).

ilorcn_bias_vr is 50.7 um x 12.2 um: MR (16u/0.5u in two fingers) in its own well at the left,
and the 20 units of R_R in one row with a substrate tie under it.

### Matching
Table 4 lists how each matched group is drawn.

Table 4. Matched groups.

| Group | Unit | Arrangement |
|---|---|---|
| MN1 / MN2 | 5u/1u NMOS | B B A B B, MN2 in two 2-finger halves around MN1; dummies at the row's ends |
| MAT1 / MAT2 | 5u/1u NMOS | one 2-finger device on a shared source (ATS), in the core row |
| MP1 / MP2 / MPO | 5u/1u PMOS | one 20-finger device on shared VDD strips, drains O O 1 2 O 2 1 O O (O = MPO), each centred; the end fingers are dummies |
| MA1 / MA2 | 5u/0.5u NMOS | A B B A, MA1's two fingers outside; dummies at the ends |
| MA3 / MA4 | 5u/1u PMOS | one 6-finger device, A B B A on shared VDD strips; the end fingers share MA3's drains and are shorted whole on AM |
| RD1, RD2, RD3 | rppd 0.5u x 25u | three segments each, nine side by side at 0.8 um pitch; a dummy at each end |
| RDEG, RS | rppd 0.5u x 18.5u, 15.5u | four segments and one, each group between dummies, 1.4 um from the next group |
| R_R | rppd 1.7u x 3.1u | 20 units in one row at 2.0 um pitch, a dummy at each end |

RD and RDEG are split into equal series segments in the schematic as in the layout (same total
length and width). Every R_R unit is the rppd PCell at w=1.7u, l=3.1u, unrotated: RL must be
placed the same way when ilorcn_mixio is drawn, so that RL/R_R = 1/20 holds with the same heads.
Dummy resistors have both heads on VSS and dummy transistors are shorted, so LVS drops them.

### Nets and wiring capacitance
Table 5 gives the wiring capacitance of the sensitive nets, the sum of the extracted Cw elements
that touch each net in build/extracted/ilorcn_bias_ref.spice and ilorcn_bias_vr.spice after
`signoff extract signoff/ilorcn_bias.toml CELL`, against the estimated wire loads that the
schematics held before.

Table 5. Wiring capacitance of the sensitive nets (extracted).

| Net | What it is | Extracted (fF) | Former estimate (fF) |
|---|---|---|---|
| VN | core diode node, gates of MN1, MN2, MAT1/2, MS2 | 29.3 | 5 |
| VP | core mirror node, gates of MP1, MP2, MPO | 37.0 | 5 |
| S | start-up sense node, pulled up by MS1 alone (0.14 uA) | 5.5 | 2 |
| VBPR | amplifier output, CC's top plate | 22.7 | 10 |
| AM | amplifier mirror node | 18.5 | - |
| VREF | 2/3 VDD tap, MA2's gate | 7.4 | - |
| IBN | output to the LNA's replica | 8.9 | 5 |
| X | MR's drain, MA1's gate (both cells) | 1.9 + 2.5 | 10 |

Most of VN's and VP's share sits beside the gate fingers themselves, between each poly finger
and the source strips next to it; their trunks are 1.0 um from their neighbours. It is small
against the gates' own capacitance, hundreds of fF. S is charged by MS1's 0.14 uA alone, so
every fF there delays the start-up by about 3.5 ns (0.5 V at 0.14 uA): MS1's drain sits at
the end next to the switches and the S tracks keep an empty slot on each side (the first
drawing had 10.5 fF there).

Table 6 gives the area and the total wiring capacitance from `signoff run
signoff/ilorcn_bias.toml -j 2`, which ends SIGNOFF PASS (zero DRC errors in the kit's deck, LVS
match of both cells).

Table 6. Area and wiring capacitance.

| Cell | Area (um2) | wiring_fF |
|---|---|---|
| ilorcn_bias_ref | 6351.9 | 275.2 |
| ilorcn_bias_vr | 696.7 | 37.3 |

### Block row
signoff/ilorcn_bias.toml holds the two cells with one row, bias_cell_startup, on benches/bias.sp:
the cells with the V/R loop closed in the macro's wiring, the LNA's replica on IBN, ilorcn_pwr
between the bias lines and the gates (PD and PDB from its inverters, fast-charge off) and the
tail of ilorcn_mixio on VBP through the secondary and the quad. Its figure is the locked start-up figure on
the block alone: the cells' own VDD current after supply ramps of 1 us and 100 us and after PD
release, over its operating point with VDDSU open, the ratio farthest from 1, held to the locked
bias_startup bar of 0.99 to 1.01. Start-up is the function that the layout can break outright
(a wrong or slow start, as the planted faults show) and that every other bias figure rests on;
the deck takes about 5 s a corner. Table 7 lists its figures at the five corners from
`signoff sim signoff/ilorcn_bias.toml bias --corner NAME`, with and without `--schematic`.

Table 7. Block bench, extracted layout (schematic in parentheses).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| iref_ratio (row) | 0.999997 (1) | 0.999998 (1) | 1 (1) | 0.999998 (1) | 0.99999 (0.99999) |
| own VDD current (uA) | 166.1 (166.1) | 128.2 (128.2) | 156.9 (156.9) | 179.8 (179.8) | 219.2 (219.2) |
| IBN (uA) | 25.7 (25.7) | 16.1 (16.1) | 28.0 (28.0) | 24.3 (24.3) | 40.4 (40.4) |
| start-up branch current (nA) | 143 (143) | 134 (134) | 84 (84) | 238 (238) | 152 (152) |
| PD release to the cells' current within 1% (us) | 0.194 (0.167) | 0.314 (0.263) | 0.257 (0.213) | 0.148 (0.127) | 0.126 (0.110) |

The layout moves only the start-up time, by 15 to 21%; at ss_cold it is 0.31 us against the
0.3 us that the wake-up budget gives the bias start.

Table 7 was run on the earlier bench, with the replica diode (6u/0.13u) on IBN, one tail unit
(16u/0.5u) straight on VBPR and PD and PDB through 5 kohm. Table 7a gives the bench with the real
neighbours (`signoff sim signoff/ilorcn_bias.toml bias --corner NAME` at commit 2acbf04, extracted).
The operating point is unchanged. The start after PD release is slower, because the amplifier now
drives the tail-gate line of ilorcn_pwr (50 kohm and 2 pF) and the tail's gate.

Table 7a. Block bench with the real neighbours, extracted layout.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| iref_ratio (row) | 1 | 1 | 1 | 1 | 0.999999 |
| own VDD current (uA) | 166.1 | 128.2 | 156.9 | 179.8 | 219.2 |
| IBN (uA) | 25.7 | 16.1 | 28.0 | 24.3 | 40.4 |
| PD release to the cells' current within 1% (us) | 0.681 | 0.916 | 0.822 | 0.550 | 0.505 |
| the same with fast-charge held on (us) | 0.351 | 0.578 | - | - | - |

### Whole macro, schematic against extracted
Table 8 compares the whole-macro benches that the bias layout can move, at tt, from
`signoff sim signoff/ilorcn.toml BENCH --corner tt` with `--schematic` (before) and without
(after: ilorcn_bias_ref and ilorcn_bias_vr extracted, the other cells schematic). These runs
used Magic's netlist as it comes, one device a finger; the sign-off now simulates the merged form
of doc/layout.md, section 2. Mismatch rows take 30 fixed-seed samples; the one-finger netlist
draws different numbers, so its spread differs within the sampling error.

Table 8. Whole-macro figures at tt.

| Bench, figure | Schematic | Extracted |
|---|---|---|
| startup, iref_ratio (bias_startup) | 0.999999 | 0.999999 |
| startup, isu_na (bias_startup_branch) | 143.4 | 143.4 |
| startup, startup_ibn_us | 0.153 | 0.188 |
| startup, startup_cell_us | 0.654 | 0.688 |
| startup, iref_ratio over 30 samples | 0.99996 to 1 | 0.99997 to 1 |
| startup, isu_na over 30 samples | 135.6 to 152.6 | 133.0 to 152.4 |
| vrloop, vr_pm_deg (vr_loop_stability) | 88.94 | 90.16 |
| vrloop, vr_fu_mhz_fc0 / vr_fu_mhz_fc1 | 19.63 / 6.86 | 19.43 / 6.83 |
| vrloop, vr_pm_deg over 30 samples (least) | 88.62 | 89.88 |
| offset, vcm_dc_mv (if_common_mode) | 268.34 | 268.34 |
| offset, ilna_ma | 0.511 | 0.511 |
| offset, if_offset_a / if_offset_b, sigma (mV) | 2.546 / 1.877 | 2.542 / 1.890 |
| offset, vcm_dc_mv over 30 samples | 259.1 to 275.6 | 262.6 to 275.0 |
| offset, ilna_ma over 30 samples | 0.433 to 0.620 | 0.430 to 0.622 |
| idd, idd_ma (active_current) | 1.9212 | 1.9212 |
| idd, run time (s) | 57 | 122 |

The idd bench took twice as long on the one-finger netlist (73 MOS instances in ilorcn_bias_ref,
24 in ilorcn_bias_vr) under a 5.5 GHz LO; the merged netlist has 25 and 1.

## Open points
- The layout sections above describe ilorcn_bias_vr as it was drawn before the re-cut; its
  devices are now drawn in ilorcn_mixio, and layout/ilorcn_bias_ref.py draws its tracks and
  trunks from hand-written tables (no router, no spacing checker of its own).
- IBN moves 16 to 40 uA over the corners, as a constant-gm current does (1/(mu*RS^2)).
- The start-up after PD release takes 0.92 us at ss_cold on the extracted layout with the real
  neighbours and fast-charge off, and 0.58 us with fast-charge held on (Table 7a), over the
  0.3 us that the wake-up budget gives the bias start. The wake-up row judges the macro's own
  sequence.
- RL and R_R are now one row of the same unit (rppd PCell, w=1.7u, l=3.1u, unrotated).
