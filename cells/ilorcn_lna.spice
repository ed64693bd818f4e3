* ilorcn_lna: common-source LNA core of the ILO-RCN front end (inductively degenerated; Lg and Ls
* are lumped coils in ilorcn_coils, outside this cell; the gate feed rppd VBN->G is in ilorcn_pwr).
* Ports: IN G S D IBN VBN VSS
*   IN  RF input after Lg      G  M1 gate        S  M1 source (to Ls)    D  M1 drain (to the primary)
*   IBN bias current in (from ilorcn_bias, 25 uA nominal)   VBN replica gate voltage out   VSS ground
* Design point (schematic, tt): M1 0.50 mA, gm 7.4 mS; Zin = 50 ohm at 5.5 GHz with Lg = 1.4 nH,
* Ls = 1.9 nH; Gm(RFIN to drain) ~ 14 mS; RCN current gain ~ 0.95 (k = 0.5) gives ~13 mS in the secondary.
.subckt ilorcn_lna IN G S D IBN VBN VSS
* M1: 12 fingers of 6u/0.13u (72u). Minimum L for the highest fT. Width chosen for noise: at a fixed
* Ls (which sets Gm ~ 0.84/(w*Ls)) a wider device (moderate inversion, gm/Id ~ 15) gave the lower
* NF; 6u fingers still leave S11 < -15 dB (4u fingers: 5.2 dB, 6u: 4.9 dB, 8u: 4.5 dB but S11 -12 dB).
* 12 units of the replica; at Vds ~ 1.2 V against the replica's ~0.5 V, DIBL lifts the ratio
* from 12 to 20, so 25 uA gives 0.50 mA (tt).
XM1 D G S VSS sg13_lv_nmos w=72u l=0.13u ng=12
* Replica: one finger of M1 (6u/0.13u), diode connected. Its drain is IBN and its gate VBN; the two
* are joined by a short rppd (0.5u x 0.5u, ~0.4 kohm) that carries no DC (VBN feeds only gates), so VBN equals
* the diode voltage while the port pair stays two nets for LVS.
XMR IBN VBN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1
XRT IBN VBN VSS rppd w=0.5u l=0.5u
* Cdc: DC block IN->G, 36.5u x 36.5u cap_cmim ~ 2.0 pF (14 ohm at 5.5 GHz, absorbed into Lg).
XCdc IN G cap_cmim w=36.5u l=36.5u
* Cex: gate-source cap_cmim, 12u x 12u ~ 0.22 pF. With Cgg (~0.19 pF) it sets Ct ~ 0.4 pF so that
* gm*Ls/Ct plus the coil losses is 50 ohm and (Lg+Ls) resonates Ct at 5.5 GHz; it also lowers
* the gate's Miller share of Cgd (reactive stabilisation).
XCex G S cap_cmim w=12u l=12u
* Cd: drain tuning cap to VSS, 13.5u x 13.5u ~ 0.28 pF. With M1's drain capacitance, the wire and the
* primary's shunt estimate it resonates L1 = 2.0 nH at 5.5 GHz (resonator 1 of the RCN).
XCd D VSS cap_cmim w=13.5u l=13.5u
* estimated wire loads on the long nets (M1 is ~70 um wide; caps beside it)
XCwG G VSS cparasitic c=10f
XCwS S VSS cparasitic c=10f
XCwD D VSS cparasitic c=10f
.ends ilorcn_lna
