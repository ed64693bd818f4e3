# Mixer: PMOS switching quad, tail, centre-tap decoupling and IF loads

The mixer is a double-balanced PMOS switching quad (`cells/ilorcn_quad.spice`, ports
`SA SB LOP LON IFP IFN VDD`) fed at the secondary's centre tap CT by the PMOS tail MT
(`cells/ilorcn_mixio.spice`, ports `CT IFP IFN VBP VDD VSS`), with rppd loads RL. The RF current
enters at SA/SB; M2 (SA to IFP, LOP), M3 (SA to IFN, LON), M4 (SB to IFP, LON) and M5 (SB to IFN,
LOP) commutate it into RL. The LO is DC coupled: common mode 0.30 V, gates at 0 V (on) or 0.6 V
(off). Every switch is its own instance, so mismatch is drawn per device. I_tail*RL is held by
the V/R generator in ilorcn_bias: MR there is one unit of MT and R_R is 20 segments of RL's
geometry, so I_tail*RL = (14/20)*(2/3)*VDD (docs/blocks/bias.md). All figures are schematic.

## 1. Sizes

Table 1 gives each device and the reason for its size.

| Item | Value | Why |
|---|---|---|
| M2..M5 | sg13_lv_pmos 192u/0.3u, 24 fingers of 8u, bulk VDD | L sets the switches' flicker at the IF with the LO static; W*L is the most gate area that the 50-ohm LO still switches (section 3) |
| MT | sg13_lv_pmos 224u/0.5u, 28 fingers (14 units of 16u/0.5u) | 1.3 mA at tt; Vsd 0.266 V against Vsd,sat 0.202 V at ss_cold with the LO at its DC level |
| Cct | cap_cmim 25u x 25u (about 0.95 pF) | about 30 ohm at 5.5 GHz on the centre tap |
| RL | rppd 2u x 3.1u, one a side | I_tail*RL = 0.56 V with the 1.3 mA tail; the unit segment of R_R |
| Wire loads | cparasitic: SA, SB 14 fF; IFP, IFN 18 fF; LOP, LON 18 fF (quad, to VDD); CT 10 fF, VBP 5 fF, IFP, IFN 15 fF (mixio) | estimates until drawn |

No tuning capacitor sits across SA-SB: the secondary, 1.55 nH in ilorcn_xfmr, resonates the
quad's input.

## 2. Noise with the LO static

With the LO held in state A (the nf bench), the secondary shorts SA to SB at IF, so the two on
switches form a differential pair fed by the tail and their flicker reaches the IF directly.
In strong inversion that current is about I/L^2 at a fixed current, so L is the lever. The
linear input sets the tail, I_tail >= 2*50 mV*X_ch (X_ch the RF current that the channels carry
per volt at RFIN), so a larger X_ch needs a larger tail, whose flicker grows with it. The supply
limit (2.0 mA at tt) caps the tail near 1.3 mA.

Table 2 lists the three attempts that led here, from scratch runs of the nf, mixer_rf and conv
benches on parametrised copies of the cells (the NF is the estimate of benches/nf.sp).

| Quad, L1, tail | NF 1 MHz, worst (dB) | NF 5 MHz, worst (dB) | Conversion gain tt, transient against estimate (dB) |
|---|---|---|---|
| first cut: 128u/0.2u, 1.8 nH, 0.79 mA | 17.40 (ss_hot) | 13.66 (ss_hot) | 15.24 against 14.48 |
| 128u/0.2u, 4.0 nH, tail raised to 50 mV | 15.97 (ss_hot) | 11.75 (ss_hot) | not run |
| 192u/0.4u, 1.7 nH, 1.25 mA | 12.11 (ss_hot) | 10.19 (ss_hot) | 13.07 against 15.91 |
| 192u/0.3u, 2.0 nH, 1.3 mA (this revision) | 13.53 (ss_hot) | 10.92 (ss_hot) | 14.71 against 15.21 |

The 0.4u switches hold 77 um^2 of gate on each side of the 50-ohm LO, about 100 ps of RC
against a 91 ps half period. They no longer commutate fully, and the transient gain falls 2.8 to
3.8 dB under the gain that the static estimate assumes. 0.34u still lost 1.2 dB at tt, so 0.3u
is the longest kept.

## 3. Figures

Block runs use `signoff sim char/ilorcn_char.toml BENCH --corner NAME` (decks under
char/mixer/). Table 3 gives the DC state (mixer_dc: quad, mixio and ilorcn_bias, the LO static
through 50 ohm, the filter of ilorcn_pwr stood in, the LNA replica on IBN, the IF loaded by
10 kohm || 2 pF).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| IF CM, LO at DC level (V) | 0.268 | 0.249 | 0.251 | 0.286 | 0.286 |
| I_tail, DC level (mA) | 1.232 | 1.050 | 1.045 | 1.450 | 1.436 |
| MT Vsd / Vsd,sat, DC level (V) | 0.370 / 0.244 | 0.266 / 0.202 | 0.323 / 0.268 | 0.433 / 0.222 | 0.488 / 0.289 |
| I_tail, state A (mA) | 1.275 | 1.110 | 1.087 | 1.494 | 1.467 |
| R_MIX, differential, parallel form, state A (ohm) | 255 | 244 | 317 | 207 | 261 |
| C_in, differential, parallel form (fF) | 222 | 222 | 215 | 229 | 221 |
| IF pole, differential, with 10k \|\| 2p (MHz) | 93.3 | 86.5 | 85.4 | 102.3 | 100.9 |

Table 4 gives the RF currents (mixer_rf: the macro as ilorcn_analog_open, 0 V probes in the
quad's IF ports, LO static in state A, 5.5 GHz).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| X_coil: secondary current per volt at RFIN (mS) | 25.5 | 22.0 | 24.0 | 22.7 | 24.4 |
| X_ch: RF current out of the quad's IF ports per volt at RFIN (mS) | 12.32 | 10.80 | 10.26 | 12.22 | 11.75 |
| I_tail/(2 X_ch), state A (mV) | 51.7 | 51.4 | 53.0 | 61.1 | 62.4 |

Table 5 gives the IF output noise (mixer_noise, set up as benches/nf.sp, the source noiseless).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| IF output noise at 1 MHz (nV/sqrt(Hz)) | 13.6 | 13.6 | 14.4 | 12.5 | 13.1 |
| share: on switches' flicker / thermal / RL at 1 MHz (%) | 72 / 17 / 6.5 | 73 / 17 / 5.6 | 68 / 19 / 7.8 | 74 / 16 / 5.7 | 69 / 19 / 7.6 |
| IF output noise at 5 MHz (nV/sqrt(Hz)) | 8.8 | 8.7 | 9.7 | 7.9 | 8.7 |

Table 6 gives the power-down leakage (mixer_pd: VBP clamped to VDD, LO at its DC level).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| quad + mixio from VDD (uA) | 0.0008 | 0.00001 | 0.048 | 0.0002 | 0.166 |
| of which MT's channel (uA) | 0.0007 | 0.000001 | 0.010 | 0.00004 | 0.115 |

Runs made on 2026-12-23 with the cells of this revision.
