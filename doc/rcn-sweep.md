# RCN k-sweep (schematic, tt)

The resonator coupling network is swept in k with the LO static in state A (LOP 0.6 V, LON 0 V
through 50 ohm) at 5.5 GHz. Command: `make rcn-sweep` (mk/rcn.mk runs benches/rcn_sweep.sp in
ngspice with mos_tt, res_typ, cap_typ, 1.2 V, 27 C; outputs in build/rcn/). Bench stand-ins: 25 uA
into IBN, an rppd gate feed VBN-G, the tail gate from a diode unit of MT fed 93 uA (a 1.3 mA
tail). Cells: ilorcn_coils, ilorcn_lna, ilorcn_quad, ilorcn_mixio as in cells/ (quad 192u/0.3u,
L1 2.0 nH, L2 1.55 nH, Cd 13.5u x 13.5u). All figures are schematic.

## 1. Operating point and network

From .ac runs of the same netlist: M1 0.501 mA; R_LNA = 504 ohm (M1's output with the input
terminated, parallel the primary's own loss); R_MIX = 53.1 ohm, X_MIX = -103.0 ohm (quad
differential input, series form); M1's output admittance G = 0.551 mS, B = +11.41 mS.

## 2. Sweep

Table 1 lists, for each k, the loop current into SA/SB over M1's RF (Norton) drain current (ai),
that current over the RF voltage at RFIN (x_ms), S11 at 5.5 GHz, the network's input impedance
from D (series form) and as an admittance, and 0.5*sqrt(R_LNA/R_MIX).

| k | ai | x_ms | s11_db | zin (ohm) | gnet_ms | bnet_ms | ai_theory |
|---|---|---|---|---|---|---|---|
| 0.20 | 0.722 | 10.91 | -14.7 | 8.9 + j72.2 | 1.68 | -13.65 | 1.540 |
| 0.25 | 0.900 | 13.69 | -15.3 | 9.8 + j72.9 | 1.81 | -13.47 | 1.540 |
| 0.30 | 1.072 | 16.41 | -16.0 | 10.9 + j73.9 | 1.96 | -13.25 | 1.540 |
| 0.35 | 1.232 | 18.92 | -17.1 | 12.2 + j75.0 | 2.12 | -12.99 | 1.540 |
| 0.40 | 1.373 | 21.08 | -18.4 | 13.8 + j76.3 | 2.29 | -12.70 | 1.540 |
| 0.45 | 1.488 | 22.74 | -20.1 | 15.5 + j77.7 | 2.47 | -12.37 | 1.540 |
| 0.50 | 1.572 | 23.80 | -22.2 | 17.5 + j79.3 | 2.65 | -12.02 | 1.540 |
| 0.55 | 1.623 | 24.26 | -24.5 | 19.6 + j81.1 | 2.82 | -11.64 | 1.540 |
| 0.60 | 1.645 | 24.20 | -26.1 | 22.0 + j83.1 | 2.98 | -11.25 | 1.540 |
| 0.65 | 1.640 | 23.74 | -26.0 | 24.6 + j85.2 | 3.13 | -10.83 | 1.540 |
| 0.70 | 1.616 | 23.02 | -24.6 | 27.4 + j87.5 | 3.26 | -10.41 | 1.540 |
| 0.75 | 1.577 | 22.15 | -22.9 | 30.4 + j90.0 | 3.37 | -9.97 | 1.540 |
| 0.80 | 1.530 | 21.20 | -21.5 | 33.6 + j92.6 | 3.46 | -9.54 | 1.540 |
| 0.85 | 1.477 | 20.25 | -20.3 | 37.1 + j95.4 | 3.54 | -9.10 | 1.540 |
| 0.90 | 1.423 | 19.31 | -19.4 | 40.8 + j98.4 | 3.59 | -8.67 | 1.540 |

The current gain peaks at 1.645 near k = 0.6 and stays within 5% of the peak from k = 0.45 to
0.75, flat in k near critical coupling as the formulation predicts (Ai/Ai_max = 2x/(1+x^2),
x = k/k_c, with k_c^2 = L1*R_MIX/(L2*R_LNA)). The design stays at k = 0.5 (1.572, 4.4% under the
peak). The peak lies 7% over 0.5*sqrt(R_LNA/R_MIX) = 1.540 because R_MIX is taken in series form
at one frequency while the secondary also resonates the quad's reactance. x_ms is the coil
current, which includes the current into the quad's gate and junction capacitances; the switch
channels carry 12.3 mS of it at tt (doc/blocks/mixer.md, mixer_rf).

Table from `make rcn-sweep` run on 2026-12-23 with the cells of this revision (schematic).
