# Fast-charge count FCN: wake-up and READY against FCN (schematic)

Command: `make fcn-sweep` (mk/sweeps.mk): `signoff sim signoff/ilorcn.toml wakeup --corner C
--at fcn=0,...,15` for C = ss_cold (the slowest wake-up of the five corners) and tt; the table is
left in build/sweeps/fcn_sweep.txt. Bench: benches/wakeup.sp, the whole macro (ilorcn) with the
sequencer in d_cosim, CLK 20 MHz, EN 1 ns after a CLK falling edge (the longest synchronisation
in the RTL). Figures are from the measurement
code (`meas/ilorcn_meas.py wake`): t_wake = EN to the last entry of LNA current and IF common
mode into +-1% of their final values; t_ready = EN to READY; margin = t_ready - t_wake.
Schematic simulation, run on 2026-12-23 with the cells of this revision and the sequencer's AND
clock gate (each point run as `signoff sim signoff/ilorcn.toml wakeup -j 2 --corner C --at
fcn=...`, the command of `make fcn-sweep` with two runs at a time).

| FCN | t_wake ss_cold (us) | t_ready ss_cold (us) | margin ss_cold (us) | t_wake tt (us) | t_ready tt (us) | margin tt (us) |
|---|---|---|---|---|---|---|
| 0 | 1.470 | 0.375 | -1.095 | 1.179 | 0.375 | -0.804 |
| 1 | 1.468 | 0.475 | -0.992 | 1.087 | 0.475 | -0.611 |
| 2 | 1.440 | 0.575 | -0.865 | 0.587 | 0.575 | -0.012 |
| 3 | 1.319 | 0.675 | -0.644 | 0.409 | 0.675 | +0.266 |
| 4 | 1.105 | 0.775 | -0.330 | 0.409 | 0.775 | +0.366 |
| 5 | 0.799 | 0.875 | +0.076 | 0.409 | 0.875 | +0.466 |
| 6 | 0.708 | 0.975 | +0.268 | 0.409 | 0.975 | +0.566 |
| 7 | 0.708 | 1.075 | +0.368 | 0.409 | 1.075 | +0.666 |
| 8 | 0.708 | 1.175 | +0.468 | 0.409 | 1.175 | +0.766 |
| 9 | 0.708 | 1.275 | +0.568 | 0.409 | 1.275 | +0.866 |
| 10 | 0.708 | 1.375 | +0.668 | 0.409 | 1.375 | +0.966 |
| 11 | 0.708 | 1.475 | +0.768 | 0.409 | 1.475 | +1.066 |
| 12 | 0.708 | 1.575 | +0.868 | 0.409 | 1.575 | +1.166 |
| 13 | 0.708 | 1.675 | +0.968 | 0.409 | 1.675 | +1.266 |
| 14 | 0.708 | 1.775 | +1.068 | 0.409 | 1.775 | +1.366 |
| 15 | 0.708 | 1.875 | +1.168 | 0.409 | 1.875 | +1.466 |

Reading:
- t_ready = 0.375 + 0.10*FCN us at every corner: (FCN+1)*2 clocks of fast-charge and 4 of settle
  at 20 MHz after the 2-flop synchroniser. It stays within the 2 us limit for every FCN (1.875 us
  at FCN = 15).
- With too short a fast-charge the slow filter (50 kohm, 2 pF and the tail's gate) finishes the
  wake-up after FC ends, so t_wake grows and READY comes before the macro is awake: the margin is
  negative for FCN <= 4 at ss_cold and FCN <= 2 at tt. From FCN = 6 (ss_cold) and FCN = 3 (tt)
  the fast-charge covers the whole settling and t_wake no longer depends on FCN.
- Allowed range: FCN = 6 to 15 (READY at least 0.27 us after the macro is awake at ss_cold; FCN
  = 5 leaves 0.08 us). The benches and the datasheet use FCN = 7 (margin 0.37 us at ss_cold,
  READY at 1.075 us).
