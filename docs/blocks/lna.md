# RF front: LNA, lumped coils, RCN transformer

Cells: `cells/ilorcn_lna.spice` (ports `IN G S D IBN VBN VSS`) and `cells/ilorcn_coils.spice`
(`ilorcn_lg A B`, `ilorcn_ls A B`, `ilorcn_xfmr P1 P2 SA CT SB`). All figures below are
schematic simulations.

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
| Cdc | cap_cmim 36.5u x 36.5u, ~2.0 pF | 14 ohm at 5.5 GHz, absorbed in Lg |
| Cex | cap_cmim 12u x 12u, ~0.22 pF | Ct = Cgg (~0.19 pF) + Cex ~ 0.4 pF: gm*Ls/Ct (gm 7.4 mS) plus coil loss ~ 50 ohm |
| Cd | cap_cmim 13.5u x 13.5u, ~0.28 pF | resonates L1 = 2.0 nH with M1's drain, the wire and the coil estimate; stays well above zero for the recentring after extraction |
| Lg | 1.4 nH, Q 10 | (Lg + Ls) resonates Ct and Cdc at 5.5 GHz |
| Ls | 1.9 nH, Q 10 | sets Gm ~ 0.84/(w*Ls) ~ 14 mS, nearly independent of gm and corner |
| L1 | 2.0 nH, Q 10 | R_LNA = Q*w*L1 parallel M1's output, 0.50 kohm; sets the channel current X_ch so that I_tail/(2 X_ch) >= 50 mV with the 1.3 mA tail (docs/blocks/mixer.md) |
| L2 | 1.55 nH whole secondary, Q 10 | resonates the quad's input reactance (-103 ohm series at 5.5 GHz with 192u/0.3u switches) |
| k | 0.5 | on the flat top of the RCN curve (peak near 0.6, 4.4% higher) |
| kab | 0.4 | estimated coupling of the two secondary halves; halves are l2/(2(1+kab)) so SA-SB is l2 |
| Coil shunt C | 5 fF per nH across each winding | estimate; self-resonance of 2 nH near 35 GHz |
| Wire loads | cparasitic 10 fF on G, S and D | ~70 um of routing each |

Coil model: each coil has a series R = w0*L/10 (w0 = 2*pi*5.5 GHz). In the transformer, k is the
coupling of the primary to the whole secondary; each half couples with k*sqrt((1+kab)/2), which
keeps the K matrix physical up to k = 1; each half has R = w0*(l2/2)/10, so the whole secondary
has Q = 10. Primary-to-secondary winding capacitance is not modelled.

## RCN (current gain into the quad)
With the secondary series-resonant and loaded by the quad's input resistance R_MIX, the
reflected conductance at the primary is k^2*L2/(L1*R_MIX) (parallel form). Critical coupling is
the power match k_c^2 = L1*R_MIX/(L2*R_LNA); there the loop current over M1's drain current is
0.5*sqrt(R_LNA/R_MIX), and it is flat in k to first order: Ai/Ai_max = 2x/(1+x^2), x = k/k_c.
Measured (`make rcn-sweep`, docs/rcn-sweep.md): R_LNA 504 ohm, R_MIX 53 ohm (series form),
theory 1.54, peak 1.645 near k = 0.6, 1.572 at k = 0.5; within 5% of the peak from k = 0.45 to
0.75.

## Measured
Command: `signoff sim char/ilorcn_char.toml lna_ac --corner C` (deck char/lna/lna_ac.sp; real
ilorcn_quad and ilorcn_mixio; bench stand-ins: 25 uA into IBN, an rppd gate feed, the tail gate
from a diode unit of MT fed 93 uA; LO static in state A), run on 2026-12-23 with the cells of
this revision (schematic).

| Corner | I(M1) mA | S11 max 5.4-5.6 GHz dB | X at 5.5 GHz mS | Gm mS | RCN Ai | NF to the quad dB |
|---|---|---|---|---|---|---|
| tt | 0.501 | -16.6 | 25.4 | 15.5 | 1.64 | 5.8 |
| ss_cold | 0.427 | -18.8 | 23.6 | 14.4 | 1.64 | 4.5 |
| ss_hot | 0.482 | -18.5 | 24.5 | 14.4 | 1.70 | 6.6 |
| ff_cold | 0.505 | -11.7 | 22.2 | 15.1 | 1.47 | 5.3 |
| ff_hot | 0.572 | -10.8 | 21.8 | 14.9 | 1.46 | 7.4 |

NF here is the RF-band noise figure from the 50-ohm source to the quad's differential input
current (.noise, 290 K reference), not the receiver's DSB figure. X is the current in the
secondary per volt at RFIN, which includes the current into the quad's gate, junction and wire
capacitances; the switch channels carry about half of it (12.3 mS at tt, docs/blocks/mixer.md).
The LNA's stability is the sign-off bench's (benches/stab.sp, row lna_stability).

## Open
- The receiver's DSB NF is the nf bench's; this note gives only the front end's RF part.
