# Crossings of the operating ranges

The sign-off corners tie process to supply and temperature and the passives to the process. The
crossings below break those ties: fast transistors at low supply and high temperature, slow
transistors at high supply and low temperature, and passives against transistors. Each block's
short bench was run once at each crossing with
`signoff sim signoff/ilorcn_cross.toml BENCH --corner NAME` (schematic, cells of commit 4e0d935, before the layout,
2026-12-23). The configuration's corners are in Table 1.

| Crossing | Process | VDD (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ff_lowv_hot | ff | 1.14 | 105 | bcs |
| ss_highv_cold | ss | 1.26 | -40 | wcs |
| ss_bcs_cold | ss | 1.14 | -40 | bcs |
| ff_wcs_hot | ff | 1.26 | 105 | wcs |
| ff_lowv_cold | ff | 1.14 | -40 | bcs |

## 1. Figures

Table 2 lists the figures at the crossings beside the worst of the five sign-off corners
(`signoff sim signoff/ilorcn.toml BENCH --corner NAME`, same day and cells).

| Figure | ff_lowv_hot | ss_highv_cold | ss_bcs_cold | ff_wcs_hot | ff_lowv_cold | Worst sign-off corner |
|---|---|---|---|---|---|---|
| s11.s11_max_db | -11.68 | -19.89 | -12.46 | -18.85 | -12.63 | -11.51 (ff_hot) |
| stab.mu_min | 1.295 | 1.318 | 1.310 | 1.291 | 1.311 | 1.274 (ss_hot) |
| nf.nf_dsb_db (5 MHz) | 10.28 | 10.05 | 10.02 | 10.29 | 9.48 | 10.92 (ss_hot) |
| nf.nf_dsb_1mhz_db | 12.80 | 13.12 | 13.09 | 12.78 | 12.32 | 13.53 (ss_hot) |
| offset.vcm_dc_mv | 255.1 | 282.1 | **245.7** | 287.7 | 254.1 | 248.5 (ss_cold) to 286.0 (ff_hot) |
| offset.ilna_ma | 0.747 | 0.338 | 0.365 | 0.680 | 0.445 | 0.299 (ss_cold) to 0.817 (ff_hot) |
| startup.iref_ratio | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| startup.isu_na | 120.9 | 181.5 | 134.3 | 151.7 | 188.0 | 238.0 (ff_cold) |
| vrloop.vr_pm_deg | 92.1 | 86.5 | 86.6 | 90.2 | 86.1 | 85.2 (ff_cold) |
| wakeup.t_wake_us | 0.363 | 0.595 | 0.559 | 0.393 | 0.417 | 0.686 (ss_cold) |
| pd.ipd_ua | 1.173 | 0.0010 | 0.0011 | 1.264 | 0.0094 | 1.264 (ff_hot) |

## 2. Cases worse than every sign-off corner

Nothing stops working at a crossing and no limit is missed there that is met at the sign-off
corners. One figure is worse at a crossing than at every sign-off corner, and it is a row of
signoff/ilorcn_cross.toml, which CI runs: the IF common mode at ss_bcs_cold, 245.7 mV (limit
224 mV). Slow transistors with fast resistors carry the most tail current for the least Vsd of
MT, so MT sits closest to triode. Row `if_common_mode_cross`.

The power-down current at ff_wcs_hot equals ff_hot's (1.264 uA, both CLK running): in
power-down no DC current flows through an rppd or a cap_cmim, so the passives' corner does not
move it, and at ff_lowv_hot the lower supply lowers it.

The 1 MHz NF at ss_highv_cold (13.12 dB) is worse than at tt and the fast corners but not than
at ss_hot (13.53 dB); it stood with the row `noise_figure_1mhz` in signoff/pending on that
revision.

## 3. Extracted core

The crossings were run once more with the LNA, the quad and the bias as their extracted netlists
(merged form, doc/layout.md; ilorcn_mixio and ilorcn_pwr schematic), with
`signoff sim signoff/ilorcn_cross.toml BENCH --corner NAME` on the cells of commit 0570a19,
2026-12-23, outside CI. Table 3 lists them beside the worst of the five sign-off corners of the
CI run of the same cells.

| Figure | ff_lowv_hot | ss_highv_cold | ss_bcs_cold | ff_wcs_hot | ff_lowv_cold | Worst sign-off corner |
|---|---|---|---|---|---|---|
| s11.s11_max_db | -10.82 | -18.91 | -12.27 | -22.84 | -12.08 | -10.60 (ff_hot) |
| stab.mu_min | 1.290 | 1.314 | 1.317 | 1.270 | 1.317 | 1.255 (ss_hot) |
| nf.nf_dsb_db (5 MHz) | 10.84 | 10.11 | 10.49 | 10.32 | 9.95 | 10.97 (ss_hot) |
| nf.nf_dsb_1mhz_db | 13.46 | 13.13 | **13.64** | 12.77 | 12.87 | 13.55 (ss_hot) |
| offset.vcm_dc_mv | 255.1 | 282.1 | **245.7** | 287.8 | 254.2 | 248.5 (ss_cold) to 286.0 (ff_hot) |
| offset.ilna_ma | 0.747 | 0.338 | 0.365 | 0.680 | 0.445 | - |
| startup.iref_ratio | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| startup.isu_na | 120.9 | 181.5 | 134.3 | 151.7 | 188.0 | 238.0 (ff_cold) |
| vrloop.vr_pm_deg | 93.8 | 88.5 | 88.4 | 92.1 | 88.3 | 87.7 (ff_cold) |
| wakeup.t_wake_us | 0.365 | 0.621 | 0.606 | 0.389 | 0.430 | 0.728 (ss_cold) |
| pd.ipd_ua | 1.173 | 0.0010 | 0.0011 | 1.263 | 0.0094 | 1.263 (ff_hot) |

Nothing stops working at a crossing, and every limit met at the sign-off corners is met at the
crossings. Two figures are worse at a crossing than at every sign-off corner. The IF common mode
at ss_bcs_cold (245.7 mV against 224 mV) is the row if_common_mode_cross, which CI runs. The
1 MHz NF estimate at ss_bcs_cold (13.64 dB) exceeds its 13 dB as it does at ss_hot, ss_cold and
ff_hot, and stood with the row noise_figure_1mhz in signoff/pending on that core: slow
transistors with fast resistors give the least tail current, so the switches' flicker is referred through the smallest
channel current.

## 4. Rebalanced core

The rebalanced core (L1 3.0 nH, Cd 10.4u, RL and R_R units 1.7u x 3.1u, tail 1.09 mA at tt) was
run once more at the crossings with `signoff sim signoff/ilorcn_cross.toml BENCH --corner NAME
--samples 0` on the cells of commit a2d8c8d (extracted LNA, quad and bias; ilorcn_mixio and
ilorcn_pwr schematic), 2026-12-23, outside CI. Table 4 lists the figures beside the worst of the
five sign-off corners from `signoff sim signoff/ilorcn.toml BENCH` on the same cells.

| Figure | ff_lowv_hot | ss_highv_cold | ss_bcs_cold | ff_wcs_hot | ff_lowv_cold | Worst sign-off corner |
|---|---|---|---|---|---|---|
| s11.s11_max_db | -10.90 | -16.05 | -11.91 | -17.76 | -11.86 | -10.84 (ff_hot) |
| stab.mu_min | 1.177 | 1.193 | 1.201 | 1.168 | 1.203 | 1.160 (ss_hot) |
| nf.nf_dsb_db (5 MHz) | 9.30 | 8.88 | 8.78 | 9.28 | 8.33 | 9.92 (ss_hot) |
| nf.nf_dsb_1mhz_db | 11.64 | 11.65 | 11.61 | 11.50 | 10.93 | 12.29 (ss_hot) |
| nf.vlin_mv | 43.9 | 38.9 | 42.5 | 38.9 | 41.6 | 36.6 (ss_cold) |
| offset.vcm_dc_mv | 257.3 | 283.3 | **247.8** | 289.2 | 255.4 | 250.1 (ss_cold) to 287.6 (ff_hot) |
| offset.ilna_ma | 0.746 | 0.338 | 0.365 | 0.679 | 0.445 | 0.299 (ss_cold) to 0.816 (ff_hot) |
| startup.iref_ratio | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| startup.isu_na | 120.9 | 181.5 | 134.3 | 151.7 | 188.0 | 238.0 (ff_cold) |
| vrloop.vr_pm_deg | 91.7 | 87.4 | 87.0 | 90.9 | 87.1 | 86.5 (ff_cold) |
| wakeup.t_wake_us | 0.341 | 0.589 | 0.569 | 0.365 | 0.401 | 0.696 (ss_cold) |
| pd.ipd_ua | 1.173 | 0.0010 | 0.0011 | 1.263 | 0.0093 | 1.263 (ff_hot) |

Nothing stops working at a crossing and every limit is met there. One figure is worse at a
crossing than at every sign-off corner: the IF common mode at ss_bcs_cold (247.8 mV against
224 mV), the row if_common_mode_cross. The 1 MHz NF estimate is 11.65 dB at worst
(ss_highv_cold), under the 12.29 dB of ss_hot, and the row noise_figure_1mhz_cross holds it to
13 dB at every crossing in CI. The larger primary lowers the LNA's least mu from 1.255 to 1.160
(ss_hot), still above the 1.0 of the row.

## 5. Assembled core

The assembled core (every analog block drawn and extracted with the wiring between the blocks,
the tail re-cut with MR and R_R beside MT and RL, the secondary at 1.8 nH) was run once more at
the crossings with `signoff sim signoff/ilorcn_cross.toml BENCH --corner NAME --samples 0` on the
extracted core of commit 01ea7bb, 2026-12-25, outside CI. Table 5 lists the figures beside the
worst of the five sign-off corners from `signoff run signoff/ilorcn.toml` in the CI run of the
same commit.

| Figure | ff_lowv_hot | ss_highv_cold | ss_bcs_cold | ff_wcs_hot | ff_lowv_cold | Worst sign-off corner |
|---|---|---|---|---|---|---|
| s11.s11_max_db | -11.74 | -17.20 | -13.08 | -18.79 | -12.85 | -11.53 (ff_hot) |
| stab.mu_min | 1.204 | 1.226 | 1.229 | 1.199 | 1.231 | 1.190 (ss_hot) |
| nf.nf_dsb_db (5 MHz) | 9.27 | 9.03 | 8.90 | 9.32 | 8.43 | 9.94 (ss_hot) |
| nf.nf_dsb_1mhz_db | 11.53 | 11.75 | 11.66 | 11.48 | 10.97 | 12.24 (ss_hot) |
| nf.vlin_mv | 44.4 | 41.3 | 44.2 | 40.4 | 43.2 | 38.6 (ss_cold) |
| offset.vcm_dc_mv | 257.3 | 283.3 | **247.8** | 289.2 | 255.4 | 250.1 (ss_cold) to 287.6 (ff_hot) |
| offset.ilna_ma | 0.746 | 0.338 | 0.365 | 0.679 | 0.445 | 0.299 (ss_cold) to 0.816 (ff_hot) |
| offset.itail_ma | 1.098 | 1.018 | 1.069 | 1.025 | 1.102 | 0.897 (ss_hot) to 1.238 (ff_cold) |
| startup.iref_ratio | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| startup.tail_ratio | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| startup.isu_na | 120.9 | 181.5 | 134.3 | 151.7 | 188.0 | 238.0 (ff_cold) |
| vrloop.vr_pm_deg | 90.8 | 86.2 | 85.9 | 89.9 | 85.8 | 85.2 (ff_cold) |
| wakeup.t_wake_us | 0.338 | 0.585 | 0.565 | 0.362 | 0.398 | 0.691 (ss_cold) |
| pd.ipd_ua | 1.173 | 0.0010 | 0.0011 | 1.263 | 0.0092 | 1.263 (ff_hot) |

Nothing stops working at a crossing and every limit is met there. The IF common mode at
ss_bcs_cold (247.8 mV against 224 mV) is still the one figure worse at a crossing than at every
sign-off corner, the row if_common_mode_cross. The 1 MHz NF estimate is 11.75 dB at worst
(ss_highv_cold), under the 12.24 dB of ss_hot, and the row noise_figure_1mhz_cross holds it to
13 dB at every crossing in CI. The tail current moves with R_R over the corners (0.90 to 1.24 mA)
while the IF common mode, I_tail*RL/2, stays within 250 to 289 mV.
