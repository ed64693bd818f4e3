# Fast-charge count FCN: wake-up and READY against FCN (schematic)

Command: `make fcn-sweep` (mk/sweeps.mk): `signoff sim signoff/ilorcn.toml wakeup --corner C
--at fcn=0,...,15` for C = ss_cold (the slowest wake-up of the five corners) and tt; the table is
left in build/sweeps/fcn_sweep.txt. Bench: benches/wakeup.sp, the whole macro (ilorcn) with the
sequencer in d_cosim, CLK 20 MHz, EN 1 ns after a CLK edge. Figures are from the measurement
code (`meas/ilorcn_meas.py wake`): t_wake = EN to the last entry of LNA current and IF common
mode into +-1% of their final values; t_ready = EN to READY; margin = t_ready - t_wake.
Schematic simulation, run on 2026-12-23 with the cells of this revision.

| FCN | t_wake ss_cold (us) | t_ready ss_cold (us) | margin ss_cold (us) | t_wake tt (us) | t_ready tt (us) | margin tt (us) |
|---|---|---|---|---|---|---|
| 0 | 1.511 | 0.400 | -1.111 | 1.222 | 0.400 | -0.821 |
| 1 | 1.509 | 0.500 | -1.009 | 1.153 | 0.500 | -0.652 |
| 2 | 1.489 | 0.600 | -0.889 | 0.742 | 0.600 | -0.141 |
| 3 | 1.398 | 0.700 | -0.698 | 0.458 | 0.700 | +0.242 |
| 4 | 1.064 | 0.800 | -0.264 | 0.458 | 0.800 | +0.342 |
| 5 | 0.686 | 0.900 | +0.215 | 0.458 | 0.900 | +0.442 |
| 6 | 0.686 | 1.000 | +0.315 | 0.458 | 1.000 | +0.542 |
| 7 | 0.686 | 1.100 | +0.415 | 0.458 | 1.100 | +0.642 |
| 8 | 0.686 | 1.200 | +0.515 | 0.458 | 1.200 | +0.742 |
| 9 | 0.686 | 1.300 | +0.615 | 0.458 | 1.300 | +0.842 |
| 10 | 0.686 | 1.400 | +0.715 | 0.458 | 1.400 | +0.942 |
| 11 | 0.686 | 1.500 | +0.815 | 0.458 | 1.500 | +1.042 |
| 12 | 0.686 | 1.600 | +0.915 | 0.458 | 1.600 | +1.142 |
| 13 | 0.686 | 1.700 | +1.015 | 0.458 | 1.700 | +1.242 |
| 14 | 0.686 | 1.800 | +1.115 | 0.458 | 1.800 | +1.342 |
| 15 | 0.686 | 1.900 | +1.215 | 0.458 | 1.900 | +1.442 |

Reading:
- t_ready = 0.40 + 0.10*FCN us at every corner: (FCN+1)*2 clocks of fast-charge and 4 of settle
  at 20 MHz after the 2-flop synchroniser. It stays within the 2 us limit for every FCN (1.90 us
  at FCN = 15).
- With too short a fast-charge the slow filter (50 kohm, 2 pF and the tail's gate) finishes the
  wake-up after FC ends, so t_wake grows and READY comes before the macro is awake: the margin is
  negative for FCN <= 4 at ss_cold and FCN <= 2 at tt. From FCN = 5 (ss_cold) and FCN = 3 (tt)
  the fast-charge covers the whole settling and t_wake no longer depends on FCN.
- Allowed range: FCN = 6 to 15 (READY at least 0.31 us after the macro is awake at ss_cold; FCN
  = 5 leaves 0.21 us, one clock less than FCN = 6 adds). The benches and the datasheet use FCN = 7
  (margin 0.41 us at ss_cold, READY at 1.10 us).
