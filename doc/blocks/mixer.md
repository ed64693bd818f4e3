# Mixer: PMOS switching quad, tail, centre-tap decoupling and IF loads

The mixer is a double-balanced PMOS switching quad (`cells/ilorcn_quad.spice`, ports
`SA SB LOP LON IFP IFN VDD VSS`) fed at the secondary's centre tap CT by the PMOS tail MT
(`cells/ilorcn_mixio.spice`, ports `CT IFP IFN VBP GR X VDD VSS`), with rppd loads RL. The RF current
enters at SA/SB; M2 (SA to IFP, LOP), M3 (SA to IFN, LON), M4 (SB to IFP, LON) and M5 (SB to IFN,
LOP) commutate it into RL. The LO is DC coupled: common mode 0.30 V, gates at 0 V (on) or 0.6 V
(off). Every switch is its own instance, so mismatch is drawn per device. I_tail*RL is held by
the V/R loop: MR is one unit of MT and R_R is 20 units of RL, both in ilorcn_mixio beside the
devices they are matched to, and the error amplifier in ilorcn_bias_ref forces MR's drain X to
VREF = (2/3)*VDD, so I_tail*RL = (14/20)*(2/3)*VDD and the IF common mode is half of it
(doc/blocks/bias.md). Section 2 is on the extracted core,
section 3 schematic, and section 4 says which of its figures are extracted.

## 1. Sizes

Table 1 gives each device and the reason for its size.

| Item | Value | Why |
|---|---|---|
| M2..M5 | sg13_lv_pmos 192u/0.3u, 24 fingers of 8u, bulk VDD, each as two 96u halves | L sets the switches' flicker at the IF with the LO static; W*L is the most gate area that the 50-ohm LO still switches (section 2) |
| MT | sg13_lv_pmos 224u/0.5u, 28 fingers (14 units of 16u/0.5u), two halves of 14 on either side of MR | 1.05 mA at tt with the LO at its DC level (benches/tail.sp, extracted); Vsd 0.272 V at ss_cold |
| MR | sg13_lv_pmos 16u/0.5u, 2 fingers (one unit of MT) | I_R = VREF/R_R, about 76 uA at tt |
| R_R | 20 rppd units of RL in series | RL/R_R = 1/20 |
| Cct | cap_cmim 25u x 25u (about 0.95 pF) | about 30 ohm at 5.5 GHz on the centre tap |
| RL | rppd 1.7u x 3.1u (about 514 ohm), one a side | I_tail*RL = 0.56 V with the 1.09 mA tail; the unit segment of R_R |

No tuning capacitor sits across SA-SB: the secondary, 1.8 nH in ilorcn_xfmr (1.55 nH before
the core was assembled, section 4.2), resonates the quad's input.

## 2. Noise, linear input and gain

With the LO held in state A (the nf bench), the secondary shorts SA to SB at IF, so the two on
switches form a differential pair fed by the tail and their flicker reaches the IF directly.
In strong inversion that current is about I/L^2 at a fixed current, so L is the lever. At a
fixed linear input Vlin = I_tail/(2*X_ch) (X_ch the RF current that the channels carry per volt
at RFIN) the IF part of the 1 MHz estimate scales about as Vlin^2/I_tail, so the linear input
that is kept, not the supply, sets the 1 MHz floor. The first cuts held Vlin at 50 mV. The whole
macro's two-tone (the schematic record of commit a67ca06) showed IIP3 about 13 dB above the -18 dBm row at that point,
so Vlin is now held at 35 mV at every corner, with the transistor two-tone at five corners
checking IIP3 >= -12 dBm: a 3.0 nH primary raises X_ch, and RL units of 1.7u x 3.1u lower the V/R
tail to 1.09 mA at the same I_tail*RL.

Table 2 lists the attempts, from runs of the nf and conv benches (the NF is the estimate of
benches/nf.sp). The rows before the last are the records of the earlier revisions
(doc/failures.md); the last is `signoff sim signoff/ilorcn.toml nf|conv --corner NAME` with
the cells of commit a2d8c8d on the extracted core.

| Quad, L1, tail | NF 1 MHz, worst (dB) | NF 5 MHz, worst (dB) | Conversion gain tt, transient against estimate (dB) |
|---|---|---|---|
| first cut: 128u/0.2u, 1.8 nH, 0.79 mA | 17.40 (ss_hot) | 13.66 (ss_hot) | 15.24 against 14.48 |
| 128u/0.2u, 4.0 nH, tail raised to 50 mV | 15.97 (ss_hot) | 11.75 (ss_hot) | not run |
| 192u/0.4u, 1.7 nH, 1.25 mA | 12.11 (ss_hot) | 10.19 (ss_hot) | 13.07 against 15.91 |
| 192u/0.3u, 2.0 nH, 1.3 mA (extracted core) | 13.55 (ss_hot) | 10.97 (ss_hot) | 14.79 against 14.94 |
| 192u/0.3u, 3.0 nH, Cd 10.4u, 1.09 mA (this revision, extracted core) | 12.29 (ss_hot) | 9.92 (ss_hot) | 17.61 against 17.80 |

The 0.4u switches hold 77 um^2 of gate on each side of the 50-ohm LO, about 100 ps of RC
against a 91 ps half period. They no longer commutate fully, and the transient gain falls 2.8 to
3.8 dB under the gain that the static estimate assumes. 0.34u still lost 1.2 dB at tt, so 0.3u
is the longest kept. On this revision the transient gain stays within 0.7 dB of the estimate's
implied gain at every corner (ss_hot 16.60 against 17.29 dB, the largest gap).

Table 3 gives the figures of this revision at the five corners (nf and conv, extracted core,
cells of commit a2d8c8d).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| NF estimate 1 MHz (dB) | 11.30 | 11.75 | 12.29 | 10.95 | 11.66 |
| NF estimate 5 MHz (dB) | 8.79 | 9.09 | 9.92 | 8.23 | 9.22 |
| Conversion gain, transient (dB) | 17.61 | 17.46 | 16.60 | 16.92 | 16.07 |
| Tail current, state A (mA) | 1.089 | 0.948 | 0.930 | 1.276 | 1.254 |
| X_ch (mS) | 14.36 | 12.94 | 12.22 | 14.10 | 13.19 |
| Vlin = I_tail/(2 X_ch) (mV) | 37.9 | 36.6 | 38.1 | 45.3 | 47.5 |

## 3. Figures

Block runs use `signoff sim char/ilorcn_char.toml BENCH --corner NAME` (decks under
char/mixer/, schematic cells). Table 4 gives the DC state (mixer_dc: quad, mixio and
ilorcn_bias, the LO static through 50 ohm, the filter of ilorcn_pwr stood in, the LNA replica on
IBN, the IF loaded by 10 kohm || 2 pF).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| IF CM, LO at DC level (V) | 0.270 | 0.250 | 0.253 | 0.287 | 0.288 |
| I_tail, DC level (mA) | 1.054 | 0.899 | 0.898 | 1.238 | 1.228 |
| MT Vsd / Vsd,sat, DC level (V) | 0.379 / 0.230 | 0.273 / 0.190 | 0.332 / 0.254 | 0.442 / 0.209 | 0.499 / 0.273 |
| I_tail, state A (mA) | 1.089 | 0.948 | 0.931 | 1.276 | 1.254 |
| R_MIX, differential, parallel form, state A (ohm) | 281 | 267 | 350 | 227 | 288 |
| C_in, differential, parallel form (fF) | 215 | 216 | 208 | 223 | 215 |
| IF pole, differential, with 10k \|\| 2p (MHz) | 80.9 | 75.0 | 74.1 | 88.5 | 87.3 |

Table 5 gives the RF currents (mixer_rf: the macro as ilorcn_analog_open, 0 V probes in the
quad's IF ports, LO static in state A, 5.5 GHz).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| X_coil: secondary current per volt at RFIN (mS) | 30.6 | 25.4 | 27.7 | 28.8 | 30.8 |
| X_ch: RF current out of the quad's IF ports per volt at RFIN (mS) | 14.34 | 12.13 | 11.52 | 15.02 | 14.35 |
| I_tail/(2 X_ch), state A (mV) | 38.0 | 39.1 | 40.4 | 42.5 | 43.7 |

Table 6 gives the IF output noise (mixer_noise, set up as benches/nf.sp, the source noiseless).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| IF output noise at 1 MHz (nV/sqrt(Hz)) | 14.4 | 14.4 | 15.2 | 13.2 | 13.8 |
| share: on switches' flicker / thermal / RL at 1 MHz (%) | 70 / 19 / 6.7 | 71 / 18 / 5.7 | 66 / 21 / 7.9 | 72 / 17 / 5.8 | 67 / 20 / 7.8 |
| IF output noise at 5 MHz (nV/sqrt(Hz)) | 9.5 | 9.3 | 10.4 | 8.5 | 9.3 |

Table 7 gives the power-down leakage (mixer_pd: VBP clamped to VDD, LO at its DC level).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| quad + mixio from VDD (uA) | 0.0008 | 0.00001 | 0.048 | 0.0002 | 0.166 |
| of which MT's channel (uA) | 0.0007 | 0.000001 | 0.010 | 0.00004 | 0.115 |

Tables 4 to 7 are from runs of commit 5ed16b2 on 2026-12-23.

### 3.1 Gate injection, LO static against running

The nf bench holds the LO static, where the two on switches act as a differential pair and a
gate-referred flicker source reaches the IF at full weight. With the LO running, each switch is
on for half of the period and its gm is modulated, so the same source reaches the IF more weakly.
`make gate-injection` (mk/gateinj.mk) makes a copy of the quad and of the macro's wiring with the
gate of M3 (both halves) on a port of its own, generated from cells/ilorcn_quad.spice and
cells/ilorcn_analog.spice, and runs char/mixer/gate.sp with 1 mV at 5 MHz in series with that gate,
the LO static in state A (M3 on) or running as in conv. Table 8 gives the 5 MHz IF over the
injected voltage (`make gate-injection`, schematic core with the secondary at 1.8 nH, commit
88233ac, 2026-12-24).

| Corner | LO static (V/V) | LO running (V/V) | Running against static (dB) |
|---|---|---|---|
| tt | 2.51 | 0.765 | -10.3 |
| ss_hot | 2.23 | 0.695 | -10.1 |

The run of commit 5ed16b2 (secondary 1.55 nH) gave 2.51 and 0.870 V/V at tt and 2.23 and 0.777
V/V at ss_hot.

The running mixer passes a switch's gate-referred source about 10 dB more weakly than the static
estimate assumes, so the flicker share of the 1 MHz estimate overstates the running mixer's. The
rows stay defined by the estimate. Switch sizes are therefore judged on the transient gain as
well (section 2), because the estimate alone rewards longer switches that the LO no longer
commutates.

## 4. Layout

The quad is drawn by `layout/ilorcn_quad.py` (`make layout`) from the kit's pmos and ntap1
PCells. Each switch is two halves of 96u/0.3u (12 fingers of 8u), listed as separate instances in
the schematic so that mismatch stays per half; LVS merges each pair. The halves sit in two rows
of four, and each switch has one half in each row in mirrored columns (M2a first in the upper
row, M2b last in the lower), so the four centroids coincide at the array's centre. Table 9 gives
the floorplan from top to bottom.

| Band | Content |
|---|---|
| LO lines (Metal2) | LOP outer, LON inner |
| Upper row | dummy, M2a, M3a, M4a, M5a, dummy |
| Channel (Metal2) | SA, IFP, IFN, SB |
| Lower row | dummy, M5b, M4b, M3b, M2b, dummy |
| LO lines (Metal2) | LOP inner, LON outer |

Every half takes its source strips to a Metal1 bus on the channel side, its drain strips to a
Metal2 strap across the fingers, and its fingers to a poly bar on the outer side, contacted along
its length and strapped in Metal2. One Metal3 drop takes each net of the half to its line.
Two-finger dummies with gate, source and drain on VDD end each row (LVS drops them), and a 1 um
ring of ntap1 ties the n-well to VDD. SA and SB leave on the left, IFP and IFN on the right, LOP
and LON on their trunks. The cell is 53.0 um by 31.8 um, 1685 um^2.

The mirror about the channel's centre line exchanges SA with SB and IFP with IFN, so the lower
row's routing is the upper row's reflected, and each net of those pairs has the same lengths,
layers, crossings and neighbours. Drops that would overlap their mirror images take separate
slots in each column (the upper row's left of the column centre, the lower row's right of it).
The mirror does not exchange LOP and LON, so their routing is made equal instead: each LO net is
the inner line above or below the array and the outer line on the other side, has two drops that
cross the other net's line, and has a Metal3 trunk of the same length (LOP on the left, LON on the
right), which one pair of channel lines crosses. No net of the signal path runs beside the LO
lines.

Outside its well the cell has a 1 um ring of ptap1 on its port VSS, and the well runs on under
the LO lines and their trunks, so that they face VDD and not the substrate. Before the ring the
substrate was an untied node that carried 17 fF, 6 fF from each LO line; now each LO line has
3.9 fF to VSS and 23 fF to VDD (`make pex`, 2026-12-24), and the share row moved from -7.24 to
-7.25 dB at ss_hot. Table 10 is from the cell before the ring.

Table 10 gives the extracted wiring capacitance of each port, the sum of the Cw elements on that
net in build/signoff/ilorcn_quad/netlists/ilorcn_quad.spice after `signoff run
signoff/ilorcn_quad.toml -j 2` (extracted; 186.7 fF in all, the wiring_fF figure), against the
estimate that the schematic held until drawn.

| Net | Total (fF) | To VDD and substrate | To the switches' other terminals | To the pair's other net | Estimate removed (fF, to VDD) |
|---|---|---|---|---|---|
| SA | 49.48 | 7.36 | 39.80 (IF 32.86, LO 6.94) | 2.32 | 14 |
| SB | 49.40 | 7.37 | 39.72 (IF 32.78, LO 6.94) | 2.32 | 14 |
| IFP | 47.96 | 3.50 | 39.99 (S 32.77, LO 7.22) | 4.47 | 18 |
| IFN | 47.99 | 3.42 | 40.10 (S 32.87, LO 7.23) | 4.47 | 18 |
| LOP | 48.67 | 26.55 | 14.17 (S 7.04, IF 7.13) | 7.95 | 18 |
| LON | 48.55 | 26.43 | 14.16 (S 6.84, IF 7.32) | 7.95 | 18 |

SA and SB agree within 0.16%, IFP and IFN within 0.06%, LOP and LON within 0.25%. Each LO line
couples equally to SA and SB and to IFP and IFN, so its feedthrough is common mode. The totals are
about three times the estimates because of the coupling between the source and drain strips of
every half (Metal1 strips 0.52 um apart along 8 um fingers), which the estimates left out and
which the switches need whatever the routing.

The row of signoff/ilorcn_quad.toml judges the share of the secondary's 5.5 GHz current that the
on switches carry, X_ch over X_coil, which is what the quad's capacitance takes from the
conversion (D1). benches/quad.sp places the quad in the macro's wiring: the tail of ilorcn_mixio
feeds it through the secondary, with its gate from ilorcn_bias through ilorcn_pwr (enabled) and
the LNA on the primary, and the IF is loaded by RL of ilorcn_mixio and 10 kohm || 2 pF. A
differential .ac current is injected at SA and SB, and the LO is held static through 50 ohm in
either state. Table 11 gives the share at the five corners. The first four rows are from the
earlier bench, which fed an ideal 1.3 mA tail and its own copy of RL (`signoff run
signoff/ilorcn_quad.toml -j 2` extracted, and `signoff sim signoff/ilorcn_quad.toml quad --corner
NAME --schematic` on this schematic and on that of commit c75586d with its estimated wire loads).
The last row is from `signoff sim signoff/ilorcn_quad.toml quad --corner NAME` at commit 2acbf04
(extracted quad, its neighbours schematic).

| Share (dB) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| schematic, estimated wire loads | -5.94 | -5.44 | -6.51 | -5.43 | -6.35 |
| schematic, no wire loads | -5.78 | -5.28 | -6.33 | -5.30 | -6.21 |
| extracted, LO state A | -6.19 | -5.65 | -6.83 | -5.61 | -6.65 |
| extracted, LO state B | -6.28 | -5.72 | -6.94 | -5.69 | -6.76 |
| extracted, real tail and bias (the row's figure) | -5.67 | -5.51 | -6.77 | -4.72 | -5.73 |
| tail current with the real bias (mA) | 1.27 | 1.11 | 1.09 | 1.49 | 1.47 |
| extracted, real tail and bias, rebalanced core (commit 5ed16b2) | -6.11 | -5.95 | -7.24 | -5.12 | -6.17 |
| tail current, rebalanced core (mA) | 1.089 | 0.948 | 0.930 | 1.276 | 1.254 |

With the real tail the share rises with the tail current, which the V/R bias sets between
1.09 mA (ss_hot) and 1.49 mA (ff_cold). Against the ideal 1.3 mA tail on the same layout (-6.25 dB
at ss_hot, -5.07 dB at ff_cold) ss_hot loses 0.52 dB and stays the worst corner, 1.23 dB inside
the limit. On the rebalanced core (RL 1.7u x 3.1u, tail 0.93 to 1.28 mA) the share falls with the
tail to -7.24 dB at ss_hot, 0.76 dB inside the limit.

The limit is -8.0 dB. The conversion gain is X_ch*(4/pi)*RLeff, so every dB of share lost is a dB
of gain. At ff_hot, the corner of least gain (13.48 dB on the schematic against the locked 10 dB),
the estimated wire loads gave -6.35 dB, and -8.0 dB would spend 1.65 dB, under half of that
3.48 dB margin; the rest is left to the LNA's layout. The other corners have more gain margin. The
extracted quad held it with 1.06 dB to spare at ss_hot on the earlier bench. It loses 0.26 to 0.43 dB against the
estimated loads: its wiring costs about 1 dB, and the extracted devices carry less junction
capacitance than the areas that the model computes for the schematic's 12-finger instances (the
tt run of benches/quad.sp, repeated in ngspice on its copy of the extracted netlist without the
Cw elements, gives -5.30 dB against the schematic's -5.78 dB). The two LO states differ by 0.07 to 0.11 dB. The wiring's one asymmetry
between them is that the SA line runs beside IFP and SB beside IFN, 2.9 fF more from SA to IFP
than to IFN.

Table 12 gives the whole-macro figures that the quad's layout moves, at tt, from `signoff sim
signoff/ilorcn.toml BENCH --corner tt` (extracted quad, every other cell schematic), the same with
`--schematic`, and with `--schematic` on the schematic of commit c75586d.

| Figure | Schematic, estimated loads | Schematic, no quad loads | Extracted quad |
|---|---|---|---|
| conv.gain_db (dB) | 14.718 | 14.738 | 14.776 |
| nf.nf_dsb_db, 5 MHz (dB) | 9.812 | 9.805 | 9.973 |
| nf.nf_dsb_1mhz_db (dB) | 12.563 | 12.554 | 12.778 |
| nf.gain_implied_db (dB) | 15.213 | 15.243 | 14.940 |
| nf.x_ch_ms (mS) | 12.315 | 12.357 | 11.935 |
| nf.x_coil_ms (mS) | 25.483 | 25.119 | 25.425 |
| s11.s11_max_db (dB) | -18.187 | -18.014 | -18.160 |

With the LO static X_ch falls 3.1%, and the NF estimate refers its IF noise through X_ch, so the
NF rises 0.16 dB at 5 MHz and 0.22 dB at 1 MHz. The transient conversion gain does not fall
(+0.06 dB), so the static share that the row judges is the more cautious measure of the layout's
cost. S11 moves by 0.03 dB. The extracted quad costs simulation time: it is 104 one-finger
instances against 8, and conv took 248 s at tt against 94 s on the schematic.

The figures above were read on Magic's netlist as it comes, one instance a finger. The sign-off
simulates the merged form (doc/layout.md, section 2), in which the row reads -5.62, -5.10, -6.25,
-5.07 and -6.06 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot (CI run of commit 69caebc,
`signoff run signoff/ilorcn_quad.toml`), 0.5 to 0.7 dB less loss than the one-finger form, whose
model gives the switches more gate capacitance. The limit holds on both.

## 5. Tail cell layout

The tail, its V/R reference and the loads are one drawn cell, ilorcn_mixio (`layout/ilorcn_mixio.py`,
72.3 um x 35.8 um), so that the ratios that set the tail current and the IF common mode get the
help of layout. Table 11 lists its two matched arrays.

| Array | Content, left to right | Matching |
|---|---|---|
| PMOS row, one n-well in an ntap1 ring | two dummies, MT half a (14 fingers of 8u/0.5u), MR (2 fingers), MT half b (14 fingers), two dummies | every finger the same W, L and orientation; MR at the row's centroid, the halves mirror images about it; the well edge over 4 um from MT |
| rppd row over a ptap1 strip | dummy, R_R 1-4, RL (IFP), R_R 5-16, RL (IFN), R_R 17-20, dummy | 24 equal units of 1.7u x 3.1u at a 2.0 um pitch, unrotated; the RL pair's centroid is the string's |

Sources go down to the ring's lower side (VDD), MT's drains to a Metal2 strap on each half,
joined on Metal3 over MR into CT, MR's drain to its own strap (X), the halves' gates to the VBP
line and MR's to GR on Metal3. The string's links alternate between the units' upper and lower
heads; with four R_R units outside each RL both jumps over an RL fall on the lower heads, on
Metal2, away from the IF connections on the upper heads. X, IFP and IFN run on Metal2 tracks
between the rows. Cct (25u x 25u) stands to the right with its top plate on CT (TopMetal1) and
its bottom plate on the row's tie.

The cell's own configuration (signoff/ilorcn_mixio.toml) judges the ratio I_tail/(14*I_R) in
the macro's wiring with the LO at its DC level (benches/tail.sp, the bias, the switches, the LNA,
the coils and the quad as schematics around the extracted cell): 0.991 at tt, 0.964 at ss_cold
and 1.008 at ff_hot (`signoff sim signoff/ilorcn_mixio.toml tail`, commit ffcac3a, one-dummy
rows). What is left of the 1:14 is the difference of Vsd between MR (0.40 to 0.44 V, at VREF)
and MT (0.27 to 0.50 V, at CT). Mismatch of the whole loop, amplifier included, is judged on the
extracted core by the rows tail_current_mc and if_common_mode_mc of signoff/ilorcn.toml.
