# RF front: LNA, lumped coils, RCN transformer

Cells: `cells/ilorcn_lna.spice` (ports `IN G S D IBN VBN VSS`) and `cells/ilorcn_coils.spice`
(`ilorcn_lg A B`, `ilorcn_ls A B`, `ilorcn_xfmr P1 P2 SA CT SB`). The LNA core is drawn
(`layout/ilorcn_lna.py`) and the coils stay lumped. Figures are schematic simulations except where
the section on the layout states that they come from the extracted cell.

## Topology
RFIN -- Lg -- IN -- Cdc -- G; M1 common source, S -- Ls -- VSS; D -- L1 (primary) -- VDD.
Cex (G-S) adds to Cgs so that the matched input has a low Q and a gate capacitance chosen
independently of M1's width. Cd (D-VSS) with M1's drain capacitance resonates L1 at 5.5 GHz
(resonator 1). The centre-tapped secondary L2 (SA-CT-SB) is resonator 2: its 1.55 nH resonates
the quad's own differential input reactance, so no tuning capacitor is needed across SA-SB.
The replica (one finger of M1, drain IBN, gate VBN, joined by a short rppd that carries no DC)
turns the bias current into VBN (0.461 V at tt with 25 uA); the 20 kohm rppd feed VBN-G lives in ilorcn_pwr.

## Sizes and why
| Item | Value | Why |
|---|---|---|
| M1 | sg13_lv_nmos 72u/0.13u, 12 fingers of 6u | widest width that keeps S11 < -15 dB typical; NF falls with width at a fixed Ls (4u fingers 5.2 dB, 6u 4.9 dB, 8u 4.5 dB with S11 -12 dB) |
| Replica | 6u/0.13u, 1 finger (a unit of M1) | 12 units; DIBL at Vds 1.2 V against ~0.5 V lifts the ratio to 20: 25 uA gives 0.50 mA |
| Cdc | cap_cmim 36.5u x 36.5u, ~2.0 pF | 14 ohm at 5.5 GHz, absorbed in Lg; top plate on G, so that the bottom plate's 14 fF to the substrate loads IN |
| Cex | cap_cmim 12.6u x 12.6u, ~0.24 pF | Ct = Cgg (~0.19 pF) + Cex ~ 0.4 pF: gm*Ls/Ct (gm 7.4 mS) plus coil loss ~ 50 ohm; 12.6u recentres the match on the extracted core |
| Cd | cap_cmim 10.4u x 10.4u, ~0.17 pF | resonates L1 = 3.0 nH with M1's drain, the wire and the coil estimate; centred between the slow and fast capacitor corners on the extracted core (section on tuning) |
| Lg | 1.4 nH, Q 10 | (Lg + Ls) resonates Ct and Cdc at 5.5 GHz |
| Ls | 1.9 nH, Q 10 | sets Gm ~ 0.84/(w*Ls) ~ 14 mS, nearly independent of gm and corner |
| L1 | 3.0 nH, Q 10 | R_LNA = Q*w*L1 parallel M1's output, 0.71 kohm (doc/rcn-sweep.md); sets the channel current X_ch as high as I_tail/(2 X_ch) >= 35 mV allows with the 1.09 mA tail (doc/blocks/mixer.md) |
| L2 | 1.55 nH whole secondary, Q 10 | resonates the quad's input reactance (-103 ohm series at 5.5 GHz with 192u/0.3u switches) |
| k | 0.5 | on the flat top of the RCN curve (peak near 0.6, 4.4% higher) |
| kab | 0.4 | estimated coupling of the two secondary halves; halves are l2/(2(1+kab)) so SA-SB is l2 |
| Coil shunt C | 5 fF per nH across each winding | estimate; self-resonance of 2 nH near 35 GHz |

Coil model: each coil has a series R = w0*L/10 (w0 = 2*pi*5.5 GHz). In the transformer, k is the
coupling of the primary to the whole secondary; each half couples with k*sqrt((1+kab)/2), which
keeps the K matrix physical up to k = 1; each half has R = w0*(l2/2)/10, so the whole secondary
has Q = 10. Primary-to-secondary winding capacitance is not modelled.

## RCN (current gain into the quad)
With the secondary series-resonant and loaded by the quad's input resistance R_MIX, the
reflected conductance at the primary is k^2*L2/(L1*R_MIX) (parallel form). Critical coupling is
the power match k_c^2 = L1*R_MIX/(L2*R_LNA); there the loop current over M1's drain current is
0.5*sqrt(R_LNA/R_MIX), and it is flat in k to first order: Ai/Ai_max = 2x/(1+x^2), x = k/k_c.
The measured sweep, with R_LNA, R_MIX and the peak, is doc/rcn-sweep.md (`make rcn-record`).

## Measured
Command: `signoff sim char/ilorcn_char.toml lna_ac --corner C` (deck char/lna/lna_ac.sp: the
macro's RF path with ilorcn_bias and ilorcn_pwr enabled, the real quad and ilorcn_mixio, LO static
in state A; schematic cells, so the LNA carries no wiring), commit 5ed16b2, 2026-12-23.

| Corner | I(M1) mA | S11 max 5.4-5.6 GHz dB | X at 5.5 GHz mS | Gm mS | RCN Ai | NF to the quad dB |
|---|---|---|---|---|---|---|
| tt | 0.512 | -17.7 | 28.8 | 16.5 | 1.74 | 5.6 |
| ss_cold | 0.299 | -12.8 | 25.5 | 13.7 | 1.85 | 5.1 |
| ss_hot | 0.527 | -13.2 | 28.1 | 15.3 | 1.84 | 6.5 |
| ff_cold | 0.495 | -14.0 | 25.9 | 16.2 | 1.60 | 4.9 |
| ff_hot | 0.818 | -12.8 | 27.2 | 17.2 | 1.58 | 6.4 |

NF here is the RF-band noise figure from the 50-ohm source to the quad's differential input
current (.noise, 290 K reference), not the receiver's DSB figure. X is the current in the
secondary per volt at RFIN, which includes the current into the quad's gate, junction and wire
capacitances; the switch channels carry about half of it (doc/blocks/mixer.md, Table 5).
The LNA's stability is the sign-off bench's (benches/stab.sp, row lna_stability).

## Layout
`layout/ilorcn_lna.py` draws the core from the kit's PCells (`make layout` writes
build/gds/ilorcn_lna.gds). The cell has a rectangular outline (prBoundary) of 66.8 um by 37.7
um, 2518 um2 (figure ilorcn_lna.area_um2), and most of it is Cdc. Cdc fills the left side, M1
and the replica MR sit on one device row in a ring of ptap1 in the middle, Cex lies below the
ring and Cd to its right, so that G, S and D each reach their capacitor within a few
micrometres. Every port is labelled in the top cell on its own metal at the outline, so that
the assembled core can reach it from outside. Table 1 lists where.

| Port | Metal | Edge | Shape |
|---|---|---|---|
| IN | Metal5 | left | Cdc's bottom plate |
| G | TopMetal1 | top | tab on Cdc's top plate |
| IBN, VBN | Metal2 | top | lines from the replica |
| D | TopMetal1 | right | tab on Cd's top plate |
| S | Metal5 | bottom | tab on Cex's bottom plate |
| VSS | TopMetal1 | bottom | landing of Ls's ground end, beside S |

The device row is one 0.51 um poly pitch from end to end. M1's 12 fingers have a dummy finger at
each end on the same diffusion, then the row breaks for exactly one pitch (Activ 0.21 um apart),
because the replica's source strip is on VSS and cannot share a strip with S. MR follows on a
second diffusion with a dummy finger on each side, so two dummies lie between M1 and MR and one
at each outer end. All fingers have the same PCell, width, length and orientation. The dummies
beside M1 have source, drain and gate on S. MR's outer dummy is on IBN and its inner one on VSS.
Each is a shorted device, which the match drops, so LVS still sees M1 as 12 x 6u and MR as
1 x 6u.

M1's 7 source strips (and the dummies' outer strips) go up to Metal2 through seven vias in the
lower half of the finger and the 6 drain strips through seven in the upper half. The drain
Metal2 runs up to a bar above the device and the source Metal2 down to a bar below it, so drain
and source Metal2 never run side by side. The gate fingers are joined by a poly bar at each end,
contacted along its length and strapped by Metal1 on the left, where G goes up to TopMetal1 and
runs to the top plates of Cdc and Cex. D goes up to TopMetal1 above the drain bar and runs over
the replica to Cd. S runs down on Metal2 to a stack onto Cex's bottom plate. MR's gate contact
is below the row, XRT sits above its drain bar, and IBN and VBN leave upward on Metal2.

The cell's VSS is thick metal. A Metal5 ring lies over the ptap1 ring, tied down at its
corners, at the centres of its left and right sides and above the replica's source column, and
a Metal5 plane covers the replica and runs into Cd's bottom plate. One 4 um Metal5 strap takes it down to the landing at the bottom
edge, a TopMetal1 pad labelled VSS, where Ls's ground end lands next to the S tab. The plane lies
between D's TopMetal1 and the replica, which shields IBN and VBN from the drain.

### Replica drain voltage
The replica's ratio rests on DIBL: MR is a diode at about 0.46 V while M1 sits at 1.2 V, so 25 uA
into IBN gives 0.51 mA, 20 times the replica current on 12 units of width. One way to hold MR
nearer M1's Vds was tried on a scratch copy, with the same change made to the schematic and the
merged extraction. XRT became an rhigh of 41.5u (IBN to VBN) and a second rhigh of 56u went from
VBN to VSS, so that MR's drain sits at about 0.8 V against its gate's 0.46 V. With the divider
alone M1 fell to 0.353 mA at tt, so the IBN mirror (XMPO in ilorcn_bias_ref) had to grow from 50u
to 75u to bring it back to 0.506 mA. Table 2 compares it with the diode on the extracted cells of
commit 4ffd22e (`signoff sim signoff/ilorcn.toml BENCH --corner C`).

| Figure | Diode | Divider, IBN x1.5 |
|---|---|---|
| MR's Vds at tt, V | 0.462 | 0.804 |
| I(M1) at tt, mA | 0.511 | 0.506 |
| Static supply current at tt, mA | 1.753 | 1.761 |
| t_wake at ss_cold, us | 0.696 | 1.040 |
| READY after wake-up at ss_cold, us | 0.379 | 0.035 |
| I(M1) at ss_cold after wake-up, mA | 0.299 | 0.277 |
| Power-down current at ff_hot, uA | 1.263 | 1.272 |
| lna_current_mc at tt, 30 samples, mA | 0.450 to 0.614 (sigma 0.036) | 0.419 to 0.569 (sigma 0.037) |

The divider did not narrow the spread in this run, and its resistors and the larger mirror carry
mismatch of their own. VBN is then set through about 270 kohm of rhigh instead of by the diode
alone, so G's 2.4 pF charges more slowly and READY came within 35 ns of the LNA's settling at
ss_cold. The diode was therefore kept.

### Wiring capacitance
Table 3 lists each net's capacitance in the merged extraction of commit 935970d (`make pex`,
Magic, capacitance only). Before the layout the schematic carried 10 fF from each of G, S and D
to VSS. The cell's total is 60.2 fF (ilorcn_lna.wiring_fF), against 55.4 fF for the earlier
layout with the lone replica and the Metal1 VSS.

| Net | To VSS, fF | To other nets, fF |
|---|---|---|
| G | 11.7 | IN 3.2, S 3.3, D 1.4 |
| S | 6.2 | D 8.7, G 3.3, IN 0.44, VBN 0.08 |
| D | 5.1 | S 8.7, G 1.4, VBN 0.05, IBN 0.04 |
| IN | 14.1 | G 3.2, S 0.44 |
| IBN | 2.0 | VBN 1.8 |
| VBN | 2.0 | IBN 1.8, S 0.08, D 0.05 |

G to S adds to Cex and G to IN to Cdc. Cdc's bottom plate carries 14.1 fF to the substrate and
is on IN for that reason. D to S is mostly the side-wall capacitance of M1's own Metal1 strips,
0.35 um apart along the 6 um fingers, which the MOS model leaves out. S gained 2.1 fF of wiring
to VSS, where the Metal5 VSS now lies near its Metal2 and Cex's bottom plate, and beside the
wiring the junctions of the two end dummies (6.6 um2 of drain and of source on S). IBN and VBN now run side by side to the top
edge, which raised their mutual capacitance from 0.22 to 1.8 fF across a resistor of a few
hundred ohms.

### The cell's row
The row lna_s11 of signoff/ilorcn_lna.toml holds the LNA's worst S11 from 5.4 to 5.6 GHz to at
most -9 dB, the plan's worst-corner budget, in benches/lna_s11.sp: the cell between its lumped
Lg and Ls, biased by ilorcn_bias through the gate feed of ilorcn_pwr (enabled), its drain loaded
by the transformer, the quad (LO static in state A) and ilorcn_mixio as in the macro. The
earlier bench held a stand-in for resonator 1 at the drain (the coil model at 2.43 nH with
680 ohm across it), which the retune of L1 and Cd would have left behind. Table 4 gives the row at the
five corners with Cex at 12.6u, on the merged extraction that the sign-off simulates (CI run of
commit 69caebc, `signoff run signoff/ilorcn_lna.toml`) and on Magic's one-finger netlist
(`signoff sim` at tt, ss_hot and ff_hot with that netlist named as the cell's extraction). The
run ends SIGNOFF PASS: no DRC error in the kit's KLayout deck, LVS matched, the row met at every
corner, and the planted layout fault lna_feeds_stacked caught (doc/layout.md, section 4). Those
runs fed an ideal 25 uA into IBN. The last two columns are from the bench with the real bias
(`signoff sim signoff/ilorcn_lna.toml lna_s11 --corner NAME` at commit 2acbf04, merged extraction),
in which IBN follows the constant-gm reference and M1 carries 0.82 mA at ff_hot, as in the macro.

| Corner | Merged extraction, dB | One-finger netlist, dB | Real bias, dB | M1 with the real bias, mA |
|---|---|---|---|---|
| tt | -17.69 | -20.2 | -17.60 | 0.511 |
| ss_cold | -20.58 | - | -17.64 | 0.299 |
| ss_hot | -20.40 | -15.0 | -21.08 | 0.526 |
| ff_cold | -12.19 | - | -12.23 | 0.494 |
| ff_hot | -11.85 | -14.7 | -11.16 | 0.816 |

On the rebalanced core (L1 3.0 nH, Cd 10.4u) with the drain loaded by the real network, the row
reads -15.21, -15.35, -16.73, -11.60 and -10.43 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot
(`signoff sim signoff/ilorcn_lna.toml lna_s11`, commit 5ed16b2), and the layout fault
lna_feeds_stacked gives -6.38 dB at ff_hot (`signoff run signoff/ilorcn_lna.toml -j 2`).

Table 5 compares the cell before and after the replica row and the thick-metal VSS (commits
4ffd22e and 935970d, merged extraction, `signoff sim` one corner at a time, and `signoff run
signoff/ilorcn_lna.toml -j 2` for the row after). The run after ends SIGNOFF PASS with the
regenerated fault lna_feeds_stacked caught at -6.55 dB (ff_hot).

| Figure | Before | After |
|---|---|---|
| lna_s11 at tt, dB | -15.21 | -16.43 |
| lna_s11 at ss_cold, ss_hot, ff_cold, dB | -15.35, -16.73, -11.60 | -15.45, -16.63, -12.09 |
| lna_s11 at ff_hot, dB | -10.43 | -10.77 |
| Macro s11 at ff_hot, dB | -10.84 | -11.26 |
| Macro conversion gain at ff_hot, dB | 16.07 | 15.85 |
| lna_current_mc at tt, 30 samples, mA | 0.450 to 0.614 (sigma 0.036) | 0.410 to 0.609 (sigma 0.039) |
| t_wake at ss_cold, us | 0.696 | 0.696 |
| Power-down current at ff_hot, uA | 1.263 | 1.263 |

The added capacitance on S moved the match down by a little, from the band's upper edge towards
its centre (S11 at 5.5 GHz -20.2 dB at tt against -18.1 dB), and cost 0.2 dB of conversion gain
at ff_hot. Cex was left at 12.6u, because every S11 figure improved or held within 0.1 dB and the
gain keeps 0.85 dB over the 15 dB stretch row at ff_hot. The spread of lna_current_mc is no
figure of the layout. The kit's mismatch model knows area but not proximity or dummies, and the
extracted netlist's extra dummy instances reorder the draws, which is why the IF common mode's
sigma also moved (3.3 to 4.0 mV) though nothing changed on its path.

### Tuning after extraction
Removing the 10 fF estimates and adding the extracted wiring pulled the input match up in
frequency. Table 6 shows what Cex does on the merged extraction of the whole macro (`signoff sim
signoff/ilorcn.toml s11|nf --corner C`, the layout script and the schematic changed together).

| Cex | S11 tt, dB | S11 ff_hot, dB | S11 ss_cold, dB | 1 MHz NF ss_hot, dB |
|---|---|---|---|---|
| 12u | -13.1 | -8.95 | - | - |
| 12.6u | -16.2 | -10.6 | -17.1 | 13.55 |
| 13.2u | -20.3 | -12.6 | -13.9 | 13.91 |

Cex is 12.6u: it meets the S11 budget (-12 dB typical, -9 dB worst) with 2.6 dB to spare at
ff_hot and costs the open 1 MHz NF row least. On Magic's one-finger netlist, before the merge,
the same trade had been read with Cex at 12u (S11 -16.7 dB at tt and -11.8 dB at ff_hot); the
kit's model gives that form more gate capacitance, which hides the shift of the match.

With L1 at 3.0 nH resonator 1 is sharper, and its tuning moves with the capacitors' corner: the
slow corners (wcs capacitors) want a smaller Cd and the fast ones a larger. Cd was therefore
centred on the 1 MHz NF estimate at the corners and at the crossings together. Table 7 gives the
nf bench on the extracted core with Cd in the layout script and the schematic changed together
(`signoff sim signoff/ilorcn.toml nf` at the five corners and `signoff sim
signoff/ilorcn_cross.toml nf` at the five crossings, 2026-12-23, the other cells as in commit
a2d8c8d). Gain is the gain that the estimate implies.

| Cd | 1 MHz NF ss_hot / ff_hot, dB | Worst 1 MHz NF at a crossing, dB | Least implied gain, dB | Least Vlin, mV |
|---|---|---|---|---|
| 9.5u | 12.62 / 12.95 | 12.95 (ff_lowv_hot) | 13.88 (ff_lowv_hot) | 37.1 (ss_cold) |
| 10u | 12.20 / 12.18 | - | 15.17 (ff_hot) | 35.3 (ss_cold) |
| 10.25u | 12.21 / 11.84 | 11.83 (ff_lowv_hot) | 15.67 (ff_lowv_hot) | 35.9 (ss_cold) |
| 10.4u | 12.29 / 11.66 | 11.65 (ss_highv_cold) | 15.99 (ff_lowv_hot) | 36.6 (ss_cold) |
| 10.5u | 12.37 / 11.54 | 11.71 (ss_highv_cold) | 16.18 (ff_lowv_hot) | 37.3 (ss_cold) |
| 11u | 13.13 / 11.13 | 12.32 (ss_highv_cold) | 15.63 (ss_hot) | 38.3 (ff_lowv_cold) |

Cd is 10.4u. It keeps the 1 MHz estimate under 12.5 dB at every corner, leaves the ff corners at
least 15 dB of gain, and holds the linear input above 35 mV at ss_cold. Each 0.5u of Cd moves the
1 MHz figure of one end by 0.2 to 0.8 dB.

## Open
- The receiver's DSB NF is the nf bench's; this note gives only the front end's RF part.
