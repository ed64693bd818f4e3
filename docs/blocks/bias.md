# Bias: constant-gm reference, start-up, IBN and the V/R tail generator

Cell: `cells/ilorcn_bias.spice`, ports `VDD VDDSU VSS PD PDB IBN VBPR`. It holds two
subcircuits, `ilorcn_bias_ref` (core, start-up, IBN, VREF, error amplifier) and
`ilorcn_bias_vr` (MR and R_R), so that benches/vrloop.sp can break the V/R loop between them.
All figures below are schematic simulations.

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
  (16u/0.5u), drives X into R_R = 20 segments of RL's geometry (2u x 3.1u) in series. An NMOS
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
char/mixer.toml). Table 1 lists them at the five corners, run on 2026-12-23 with the 1.3 mA tail
(R_R of 2u x 3.1u units, I_R about 93 uA at tt).

Table 1. Bias figures at the five corners.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench, figure |
|---|---|---|---|---|---|---|
| Core's own VDD current at the end of each case over its operating point, worst of three cases | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | startup, iref_ratio |
| Start-up branch current from VDDSU once started, largest of three cases (nA) | 143 | 134 | 84 | 238 | 152 | startup, isu_na |
| Core's own VDD current at its operating point (uA; incl. IBN and I_R) | 166.2 | 128.3 | 156.9 | 179.9 | 219.3 | startup, icore_op |
| EN_PD falling to IBN within 1% of final (us) | 0.166 | 0.244 | 0.209 | 0.132 | 0.117 | startup, startup_ibn_us |
| EN_PD falling to the cell's current within 1% of final, filter not bypassed (us) | 0.665 | 0.893 | 0.801 | 0.539 | 0.497 | startup, startup_cell_us |
| Power-down current, VDD + VDDSU (uA; limit 0.1 at ff_hot) | 0.0005 | 0.00002 | 0.0059 | 0.0004 | 0.055 | startup, ipd_bias_ua (initial point of the PD-release case) |
| Power-down current from a 2 us transient (uA) | 0.0005 | 0.00002 | 0.0058 | 0.0004 | 0.055 | mixer_pd, mix_pd_bias_ua |
| IBN (uA) | 25.8 | 16.3 | 28.0 | 24.5 | 40.4 | mixer_dc, mix_ibn_ua |
| V/R loop phase margin, FC=0 / FC=1 (deg) | 88.6 / 100.4 | 87.3 / 107.6 | 92.7 / 101.6 | 85.2 / 98.8 | 90.2 / 95.5 | vrloop, vr_pm_fc0_deg and vr_pm_fc1_deg |
| V/R loop gain at DC (dB) | 34.0 | 37.6 | 27.5 | 36.9 | 30.2 | vrloop, vr_t0_db_fc0 |
| V/R loop unity gain, FC=0 / FC=1 (MHz) | 19.7 / 6.9 | 18.4 / 7.2 | 13.9 / 4.9 | 27.6 / 9.4 | 20.9 / 7.0 | vrloop, vr_fu_mhz_fc0 and vr_fu_mhz_fc1 |
| PD release to VN within 1% (us), FC stand-in | 0.168 | 0.232 | 0.211 | 0.134 | 0.125 | mixer_supd, bias_vn_start_us |
| PD release to VBP within 1 mV of final (us), FC on | 0.371 | 0.565 | 0.468 | 0.293 | 0.263 | mixer_supd, bias_vbp_settle_us |

The core's own current ends equal to its operating point in every case (within 3e-6), so the
start-up leaves no error of its own. IF common mode and I_tail over the corners are in
docs/blocks/mixer.md (mixer_dc).

mixer_supd (char/mixer/su_pd.sp) stands in for ilorcn_pwr's fast-charge bypass with a
transmission gate on from PD release to 1.5 us. The amplifier pulls VBPR down with at most its
two tail currents (about 2 x 6.5 uA at ss_cold).

MR (and so each unit of MT) is 16u/0.5u: lengthened from 0.4u with MT, so that MT's off-state
leakage in power-down falls by ~20% (docs/blocks/mixer.md); I_R = VREF/R_R does not depend on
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

Table 3 lists the planted faults of the start-up, each caught by the row of its cause
(`signoff sim signoff/ilorcn.toml startup --corner NAME` on a patched copy).

Table 3. Planted start-up faults.

| Fault | Effect | Row | Caught at |
|---|---|---|---|
| startup_injector_to_vss | no injection: after PD release the core ends at 0.59 (tt) and 0.09 (ss_cold, ff_cold) of its current; at 105 C leakage starts it | bias_startup | tt, ss_cold, ff_cold |
| startup_shutoff_gate_to_vss | injector never turns off: 5.9 uA (ss_cold) to 39 uA (ff_cold) from VDDSU | bias_startup_branch | every corner |

## Layout
The bias is drawn as its two leaf cells (layout/ilorcn_bias_ref.py, layout/ilorcn_bias_vr.py;
Figures 3 and 4 of docs/layout.md). ilorcn_bias_ref has its resistors in a column on the left
under CC (30u x 30u), one Metal3 trunk a net in the middle, and six device rows on the right,
bottom to top: the start-up pull-up MS1 in its own well strip, the power-down and start-up
switches, the core NMOS with the amplifier tails, the amplifier pair, its PMOS load, the core PMOS
with the IBN mirror, and the power-down PMOS. Each row sends its sources and drains up on Metal1
and its gates down on poly to Metal2 tracks between the rows, and every track ends on its net's
trunk. The script carries a net on every wire it draws and stops on two nets closer than the
layer's spacing, so a short never reaches DRC or LVS.

Table 5 lists how the matched devices are placed.

| Devices | Placement |
|---|---|
| MN1, MN2 (1 : 4 units of 5u/1u) | MN2's four units around MN1 in one row, a dummy at each end |
| MP1, MP2, MPO (5u/1u units) | one row on shared sources, drains O O 1 2 O 2 1 O O, every device centred, a dummy at each end |
| MA1, MA2 (5u/0.5u units) | A B B A |
| MA3, MA4 (5u/1u units) | A B B A, dummies at the ends shorted on AM |
| RD1..RD3 (VREF string) | nine equal rppd segments of 0.5u x 25u side by side, three a resistor |
| RDEG | four equal segments of 0.5u x 18.5u |
| R_R (ilorcn_bias_vr) | twenty rppd units of 2u x 3.1u in one row, unrotated like RL in ilorcn_mixio, a shorted dummy at each end |

The long rppd were split into equal series segments in the schematic and the layout alike (the
same total length and width), so that no resistor is bent. The cells' own row
(signoff/ilorcn_bias.toml, benches/bias.sp) starts the two cells alone, with the LNA's replica
diode on IBN and one tail unit on VBPR as stand-ins, and holds their own current after supply
ramps of 1 and 100 us and after PD release to within 1% of its operating point. BIAS_FIGURES

The two planted start-up faults plant their wrong net in the schematic and in
layout/ilorcn_bias_ref.py alike (MS3_SOURCE, MS2_GATE), so that LVS still matches and the
extracted netlist carries the slip; their [[fault]] entries rebuild the extraction.

## Open points
- IBN moves 16 to 40 uA over the corners, as a constant-gm current does (1/(mu*RS^2)).
