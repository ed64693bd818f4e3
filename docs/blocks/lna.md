# RF front: LNA, lumped coils, RCN transformer

Cells: `cells/ilorcn_lna.spice` (ports `IN G S D IBN VBN VSS`) and `cells/ilorcn_coils.spice`
(`ilorcn_lg A B`, `ilorcn_ls A B`, `ilorcn_xfmr P1 P2 SA CT SB`). All figures below are
schematic simulations.

## Topology
RFIN -- Lg -- IN -- Cdc -- G; M1 common source, S -- Ls -- VSS; D -- L1 (primary) -- VDD.
Cex (G-S) adds to Cgs so that the matched input has a low Q and a gate capacitance chosen
independently of M1's width. Cd (D-VSS) with M1's drain capacitance resonates L1 at 5.5 GHz
(resonator 1). The centre-tapped secondary L2 (SA-CT-SB) is resonator 2: its 3.5 nH resonates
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
| Cd | cap_cmim 15.5u x 15.5u, ~0.36 pF | resonates L1 = 1.8 nH with M1's drain, the wire and the coil estimate |
| Lg | 1.4 nH, Q 10 | (Lg + Ls) resonates Ct and Cdc at 5.5 GHz |
| Ls | 1.9 nH, Q 10 | sets Gm ~ 0.84/(w*Ls) ~ 14 mS, nearly independent of gm and corner |
| L1 | 1.8 nH, Q 10 | R_LNA = Q*w*L1 parallel M1's output ~ 0.47 kohm (L1 = 2.5 nH with the first quad gave X = 10.6 mS; kept at 1.8 nH for the tail's linear input, R1) |
| L2 | 3.5 nH whole secondary, Q 10 | resonates the quad's input reactance (-163 ohm series at 5.5 GHz with 128u/0.2u switches; 4.6 nH suited the first cut's 64u/0.13u quad) |
| k | 0.5 | on the flat top of the RCN curve (peak at 0.4, 3% higher) |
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
Measured (`make rcn-sweep`, docs/rcn-sweep.md): R_LNA 466 ohm, R_MIX 119 ohm (series form),
theory 0.989, peak 0.978 at k = 0.4, 0.949 at k = 0.5; within 5% of the peak from k = 0.3 to
0.55 and 12% from 0.25 to 0.65.

## Measured (schematic; bench stand-ins: ideal 25 uA into IBN, rppd 0.5u x 40u gate feed, tail gate from a diode unit of MT fed 57 uA; LO static in state A)
Command: `signoff sim char/ilorcn_char.toml lna_ac --corner C` (deck char/lna/lna_ac.sp; real
ilorcn_quad and ilorcn_mixio), run on 2026-12-23 with the cells of this revision.

| Corner | I(M1) mA | S11 max 5.4-5.6 GHz dB | X at 5.5 GHz mS | X max in band mS | Gm mS | RCN Ai | NF to the quad dB |
|---|---|---|---|---|---|---|---|
| tt | 0.501 | -18.7 | 13.23 | 13.54 | 13.9 | 0.949 | 4.8 |
| ss_cold | 0.427 | -20.5 | 11.73 | 12.34 | 13.4 | 0.877 | 4.1 |
| ss_hot | 0.482 | -21.3 | 11.50 | 12.25 | 13.1 | 0.877 | 6.3 |
| ff_cold | 0.505 | -13.3 | 13.50 | 13.58 | 14.2 | 0.952 | 3.9 |
| ff_hot | 0.572 | -13.2 | 14.05 | 14.08 | 14.1 | 0.998 | 6.0 |

NF here is the RF-band noise figure from the 50-ohm source to the quad's differential input
current (.noise, 290 K reference), not the receiver's DSB figure. X is the current in the
secondary per volt at RFIN, which includes the current into the quad's gate, junction and wire
capacitances; the switch channels carry about 7.7 mS of it at tt (docs/blocks/mixer.md,
mixer_rf). The LNA's stability is the sign-off bench's (benches/stab.sp, row lna_stability):
mu least at ~0.13 GHz, where L1 shorts the drain.

## Open
- The linear input (R1): I_tail/(2X) is 51.8 mV or more with the channels' current and 27 mV
  with the secondary's. `make two-tone` finds no on-switch current at zero at -25 dBm a tone
  (28.8 uA least, ss_cold) and the LNA's IIP3 at +0.2 to +6.0 dBm, 1.8 dB or more above the
  mixer stage's at every corner (docs/two-tone.md).
- The receiver's DSB NF is the nf bench's; this note gives only the front end's RF part.
