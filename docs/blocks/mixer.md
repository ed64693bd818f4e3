# Mixer: PMOS switching quad, tail, centre-tap decoupling and IF loads

Cells: `cells/ilorcn_quad.spice` (ports `SA SB LOP LON IFP IFN VDD`) and
`cells/ilorcn_mixio.spice` (ports `CT IFP IFN VBP VDD VSS`). All figures below are schematic
simulations (no layout yet).

## Topology
The secondary's centre tap CT is fed by the PMOS tail MT (gate VBP, the filtered V/R line from
ilorcn_bias) and decoupled by Cct. The RF current enters the quad at SA/SB; M2 (SA->IFP, LOP),
M3 (SA->IFN, LON), M4 (SB->IFP, LON), M5 (SB->IFN, LOP) commutate it into the rppd loads RL
(IFP, IFN to VSS). The LO is DC coupled: common mode 0.30 V, gates at 0 V (on) or 0.6 V (off).
Every switch is its own instance, so mismatch is drawn per device. I_tail*RL is held by the V/R
generator in ilorcn_bias: MR there is one unit of MT and R_R is 20 segments of RL's geometry, so
I_tail*RL = (14/20)*(2/3)*VDD (see docs/blocks/bias.md).

## Sizes and why
| Item | Value | Why |
|---|---|---|
| M2..M5 | sg13_lv_pmos 128u/0.2u, 16 fingers of 8u, bulk VDD | L sets the flicker noise at the IF (below); W keeps W/L near 640 so an on switch carries 0.4 mA at Vsg ~0.6 V and, with all gates at the LO DC level (0.30 V), CT stays low enough to leave MT saturated at ss_cold (Vsd 0.27 V, Vsd,sat 0.17 V) |
| MT | sg13_lv_pmos 224u/0.5u, 28 fingers of 8u (14 units of 16u/0.5u) | 0.8 mA; Vsd,sat 0.17 V at ss_cold; L = 0.5u for output resistance, MR/MT tracking, and 20% less off-state leakage than 0.4u at the same Vsd,sat margin |
| Cct | cap_cmim 25u x 25u (~0.95 pF) | about 30 ohm at 5.5 GHz on the centre tap |
| RL | rppd 2u x 5.2u (~0.70 kohm), one per side | IF pole with 10k || 2p >= 40 MHz; the unit segment of R_R |
| Wire loads | cparasitic: SA, SB 11 fF; IFP, IFN 14 fF; LOP, LON 14 fF (quad, to VDD: the quad has no VSS port); CT 10 fF, VBP 5 fF, IFP, IFN 15 fF (mixio) | estimates until drawn |

No tuning capacitor across SA-SB: the quad's differential input in state A (mixer_dc below) is
resonated by the secondary, l2 = 3.5 nH in ilorcn_xfmr (docs/rcn-sweep.md).

### Switch length and the IF-band noise
With the LO held static (the nf bench's state A), the secondary shorts SA to SB at IF, so the two
on switches M3/M4 are a differential pair fed by the tail and their gate-referred flicker noise
reaches the IF directly. In the first cut (64u/0.13u) that was 93% of the IF output noise at
1 MHz (tt) and put the DSB NF at 1 MHz IF at 16.6 dB (17.5 dB at ss_cold) against 13 dB.
A saturated switch's flicker current is ~I/L^2 in strong inversion (W does not help there) and
~I^2/(W L) in weak inversion; the on switches cannot be put in triode (gate 0 V, drain at the IF
common mode ~0.28 V, below |Vtp|), and the tail current may not fall (linear input, R1).
So L is the lever, bounded by two costs found in the sweep (scratch, nf and conv benches, tt):

| Switch W/L (l2 4.6 nH) | NF 1 MHz tt / ss_cold (dB) | Conv. gain tt (dB) |
|---|---|---|
| 64u/0.13u (first cut) | 16.6 / 17.5 | 15.3 |
| 128u/0.13u | 14.6 / 15.5 | - |
| 256u/0.13u | 13.0 / 13.6 | - |
| 64u/0.2u | 12.8 / 14.0 | 14.5 |
| 128u/0.2u | 11.5 / 12.4 | 14.3 |
| 64u/0.26u | 11.1 / 12.3 | 13.8 |
| 128u/0.26u | 10.2 / 11.0 | 13.3 |

Longer L slows the channel (transit time ~L^2/(mu*Vov), ~35 ps at 0.2u against ~15 ps at
0.13u, beside an LO half-period of 91 ps) and adds gate load on the 50-ohm LO, so the
conversion gain falls; the larger input capacitance also detunes resonator 2. 128u/0.2u with
l2 lowered from 4.6 to 3.5 nH recovers the gain (15.24 dB tt against 15.3) and gives the
figures below. l2 = 3.0 nH gave 15.7 dB but raised the RF current in the channels above the
first cut's (8.4 against 8.1 mS at tt), so 3.5 nH was kept (7.7 mS).

## Figures (schematic)
Block runs: `signoff sim char/ilorcn_char.toml BENCH --corner NAME` (decks under char/mixer/).

mixer_dc (char/mixer/dc.sp): quad + mixio + ilorcn_bias, the LO static through 50 ohm, the
ilorcn_pwr filter stood in by an rppd (~50 kohm) and a cap_cmim (~2 pF) to VDD, the LNA replica
diode on IBN, the IF loaded by 10 kohm || 2 pF, the secondary's DC path stood in by two 1 mH
inductors. IF CM = (V(IFP)+V(IFN))/2 = I_tail*RL/2.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| IF CM, LO at DC level (V) | 0.272 | 0.251 | 0.256 | 0.288 | 0.290 |
| I_tail, DC level (mA) | 0.769 | 0.653 | 0.654 | 0.906 | 0.898 |
| MT Vsd / Vsd,sat, DC level (V) | 0.385 / 0.206 | 0.271 / 0.169 | 0.339 / 0.230 | 0.446 / 0.186 | 0.514 / 0.246 |
| IF CM, state A (V) | 0.281 | 0.265 | 0.265 | 0.297 | 0.296 |
| I_tail, state A (mA) | 0.794 | 0.689 | 0.676 | 0.935 | 0.916 |
| R_MIX, differential, parallel form at 5.5 GHz, state A (ohm) | 344 | 328 | 429 | 277 | 351 |
| C_in, differential, parallel form (fF) | 116 | 117 | 114 | 118 | 114 |
| IF pole, differential, with 10k || 2p (MHz) | 61.5 | 57.2 | 56.3 | 67.5 | 66.5 |

IF CM over all ten points: 0.251 to 0.297 V, -10% to +6% of 0.28 V (limit +-20%). MT is
saturated at every corner with the LO at its DC level; the least margin is ss_cold, 0.10 V
(first cut: 0.08 V).

mixer_rf (char/mixer/rf.sp): the whole macro as wired in ilorcn_analog, LO static in state A,
5.5 GHz, with a 0 V source in each quad IF port.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| X_coil: secondary current per volt at RFIN (mS) | 14.6 | 12.2 | 12.7 | 14.7 | 16.1 |
| X_ch: RF current out of the quad's IF ports per volt at RFIN (mS) | 7.66 | 6.51 | 5.72 | 8.78 | 8.41 |
| I_tail/(2 X_ch), state A (mV) | 51.8 | 52.9 | 59.1 | 53.3 | 54.5 |

X_coil includes the current into the quad's gate, junction and wire capacitances; only X_ch is
carried by the on switches, so it is the current that the tail bounds. In the first cut (same
method with drain probes, scratch) X_ch was 8.08 mS at tt and 7.03 mS at ss_cold, X_coil 11.1
and 9.6 mS: the channels now carry less RF current than before, the coil more.

mixer_noise (char/mixer/noise.sp): IF output noise with the LO static in state A, set up as
benches/nf.sp.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| IF output noise at 1 MHz (nV/sqrt(Hz)) | 20.1 | 20.1 | 21.3 | 18.4 | 19.0 |
| share: on switches' flicker / thermal / RL at 1 MHz (%) | 81 / 12 / 3.7 | 82 / 12 / 3.1 | 78 / 14 / 4.5 | 83 / 11 / 3.1 | 78 / 14 / 4.4 |
| IF output noise at 5 MHz (nV/sqrt(Hz)) | 11.9 | 11.7 | 13.0 | 10.7 | 11.6 |

First cut, tt: 29.8 nV/sqrt(Hz) at 1 MHz, 93% switch flicker, 1.4% RL.

mixer_pd (char/mixer/pd.sp): power-down, VBP clamped to VDD, LO at its DC level.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| quad + mixio from VDD (uA) | 0.0008 | 0.00001 | 0.036 | 0.0002 | 0.151 |
| of which MT's channel (uA) | 0.0007 | 0.000001 | 0.010 | 0.00004 | 0.115 |

Against the 0.4 uA budget; first cut 0.160 uA at ff_hot. The wider quad's junctions leak
~15 nA more at ff_hot; MT's longer L (0.5u) leaks ~24 nA less.

## Sign-off figures after the change (schematic, signoff/ilorcn.toml's benches)
From the CI run of commit 746d3a8 on 2026-12-23 (`signoff run signoff/ilorcn.toml`); the same
figures came from a scratch configuration of the same benches and cells while the change was
made.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| nf.nf_dsb_1mhz_db | 10.89 | 12.06 | 11.63 | 10.83 | 10.45 | <= 13 (first cut 16.6 / 17.5 / 17.2 / 16.7 / 16.4) |
| nf.nf_dsb_db (5 MHz) | 8.25 | 9.00 | 9.07 | 8.02 | 8.18 | <= 13 |
| conv.gain_db | 15.24 | 14.49 | 13.55 | 15.59 | 15.21 | >= 10 |
| s11.s11_max_db | -19.2 | -23.7 | -20.8 | -13.6 | -12.9 | <= -8 |
| stab.mu_min | 1.282 | 1.283 | 1.282 | 1.282 | 1.282 | >= 1 |
| offset.vcm_dc_mv | 271.5 | 250.9 | 255.8 | 288.1 | 290.0 | 224..336 |
| wakeup.t_wake_us | 0.434 | 0.733 | 0.540 | 0.353 | 0.313 | <= 2 |
| startup.iref_ratio | 1.0011 | 1.0014 | 1.0007 | 1.0017 | 1.0008 | 0.99..1.01 |
| pd.ipd_ua | 0.296 | 0.211 | 0.307 | 0.389 | 1.923 | <= 2.0 (first cut 1.935 at ff_hot) |

The NF figures are estimates from .noise with the switches held in one state (benches/nf.sp).

## Open points
- The architecture's X (RF current into the quad per volt at RFIN) is the coil current,
  X_coil, which rose from ~11 to ~15 mS at tt with the larger quad, while the part through the
  channels, X_ch, fell (8.1 to 7.7 mS). I_tail/(2X) is >= 51 mV with X_ch and 27 mV with
  X_coil (it was 36 mV with X_coil in the first cut). `make two-tone` with this quad finds no
  on-switch current at zero at -25 dBm a tone. The least is 28.8 uA (ss_cold), and by
  extrapolation a switch would cut off near -22 dBm a tone. The mixer stage sets the cascade's
  IIP3 at every corner, -1.8 to -3.3 dBm referred to RFIN (docs/two-tone.md).
- I_tail follows 1/R_R: 0.68 mA at the slow corners (state A).
