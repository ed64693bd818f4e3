# Fast-charge count FCN: wake-up and READY against FCN (schematic)

Command: `make fcn-sweep` (mk/sweeps.mk): `signoff sim signoff/ilorcn.toml wakeup --corner C
--at fcn=0,...,15` for C = ss_cold (the slowest wake-up of the five corners) and tt; the table is
left in build/sweeps/fcn_sweep.txt. Bench: benches/wakeup.sp, the whole macro (ilorcn) with the
sequencer in d_cosim, CLK 20 MHz, EN just after a CLK falling edge (the longest synchronisation
with the AND clock gate). Figures are from the measurement
code (`meas/ilorcn_meas.py wake`): t_wake = EN to the last entry of LNA current and IF common
mode into +-1% of their final values; t_ready = EN to READY; margin = t_ready - t_wake.
Schematic simulation of an earlier revision, before the drawn cells were extracted. The next
full run of the target writes this record again from its own table.

| FCN | t_wake ss_cold (us) | t_ready ss_cold (us) | margin ss_cold (us) | t_wake tt (us) | t_ready tt (us) | margin tt (us) |
|---|---|---|---|---|---|---|
| 0 | 1.486 | 0.375 | -1.111 | 1.196 | 0.375 | -0.821 |
| 1 | 1.484 | 0.475 | -1.009 | 1.127 | 0.475 | -0.652 |
| 2 | 1.464 | 0.575 | -0.888 | 0.715 | 0.575 | -0.140 |
| 3 | 1.373 | 0.675 | -0.698 | 0.433 | 0.675 | +0.242 |
| 4 | 1.038 | 0.775 | -0.263 | 0.433 | 0.775 | +0.342 |
| 5 | 0.661 | 0.875 | +0.215 | 0.433 | 0.875 | +0.442 |
| 6 | 0.661 | 0.975 | +0.315 | 0.433 | 0.975 | +0.542 |
| 7 | 0.661 | 1.075 | +0.415 | 0.433 | 1.075 | +0.642 |
| 8 | 0.661 | 1.175 | +0.515 | 0.433 | 1.175 | +0.742 |
| 9 | 0.661 | 1.275 | +0.615 | 0.433 | 1.275 | +0.842 |
| 10 | 0.661 | 1.375 | +0.715 | 0.433 | 1.375 | +0.942 |
| 11 | 0.661 | 1.475 | +0.815 | 0.433 | 1.475 | +1.042 |
| 12 | 0.661 | 1.575 | +0.915 | 0.433 | 1.575 | +1.142 |
| 13 | 0.661 | 1.675 | +1.015 | 0.433 | 1.675 | +1.242 |
| 14 | 0.661 | 1.775 | +1.115 | 0.433 | 1.775 | +1.342 |
| 15 | 0.661 | 1.875 | +1.215 | 0.433 | 1.875 | +1.442 |

Reading:
- t_ready = 0.375 + 0.10*FCN us at every corner: (FCN+1)*2 clocks of fast-charge and 4 of settle
  at 20 MHz after the 2-flop synchroniser. It stays within the 2 us limit for every FCN (1.875 us
  at FCN = 15).
- With too short a fast-charge the slow filter (50 kohm, 2 pF and the tail's gate) finishes the
  wake-up after FC ends, so t_wake grows and READY comes before the macro is awake: the margin is
  negative for FCN <= 4 at ss_cold and FCN <= 2 at tt. From FCN = 5 (ss_cold) and FCN = 3 (tt)
  the fast-charge covers the whole settling and t_wake no longer depends on FCN.
- Allowed range: FCN = 6 to 15 (READY at least 0.31 us after the macro is awake at ss_cold; FCN
  = 5 leaves 0.21 us, one clock less than FCN = 6 adds). The benches and the datasheet use FCN = 7
  (margin 0.41 us at ss_cold, READY at 1.075 us).
