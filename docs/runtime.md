# Run times of the sign-off benches

From the CI run of commit 746d3a8 on 2026-12-23 (`bash .ci/run` on a clean clone, empty HOME,
this 8-core machine; `signoff run signoff/ilorcn.toml` with its default parallelism, one
ngspice thread per run). Each figure is the time from the run's deck being written to its last
log line (ngspice and the post script), in seconds. With one thread per run and at most eight
runs at once on eight cores it stands for the run's CPU time. All benches simulate schematics.

| Bench | Budget (a corner) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| function | 4 min | 208.9 | 203.3 | 213.1 | 202.0 | 206.2 |
| conv | 1.5 min | 58.7 | 58.0 | 60.9 | 55.9 | 56.3 |
| idd (tt only) | 0.5 min | 24.9 | - | - | - | - |
| pd | 0.5 min | 10.5 | 22.3 | 10.2 | 11.1 | 11.5 |
| wakeup | 1 min | 7.2 | 7.2 | 7.1 | 7.7 | 7.2 |
| nf | 0.5 min | 0.8 | 0.6 | 0.8 | 0.7 | 0.6 |
| s11 | 0.5 min | 0.4 | 0.4 | 0.4 | 0.4 | 0.5 |
| stab | 0.5 min | 0.6 | 0.5 | 0.6 | 0.5 | 0.5 |
| startup | 0.5 min | 0.9 | 0.9 | 0.8 | 0.9 | 0.9 |
| offset (one run) | 0.5 min | 0.5 | 0.4 | 0.4 | 0.4 | 0.3 |
| offset, 30 mismatch samples at tt | - | 12.5 in all | | | | |
| vrloop | 0.5 min | 0.3 | 0.3 | 0.2 | 0.3 | 0.4 |

The sequencer's bench (seq_sim, Icarus) and the three planted faults took 4 s together.

Whole run: the spec check took 213 s; `.ci/run` as a whole (install check, build, measurement
tests, the sequencer's Icarus bench and the whole sign-off run) took 3 min 41 s of wall time and
24 min 44 s of user CPU time (`time`), within the 60 CPU-minute and 30-minute budgets.

Changes made for the budget: conv, function and idd use the trapezoidal method at reltol 1e-3
(within 0.03 dB of gear at 1e-4, 3x faster); idd averages 110 whole LO periods after 100 ns
without the RF tone (57 s with it over a whole IF period); pd settles 100 ns and holds its step
at 2 ns between the clock edges (within 1.5% of a 0.5 ns step; 46 s at ss_cold before).

Since then idd covers the sequencer as kit cells: `benches/idd.sh` runs two circuits in one
ngspice run (the analog part with the LO running, and the whole macro started awake for the
sequencer's part). On this machine shared with other runs, `signoff sim signoff/ilorcn.toml idd
--corner tt` took 68 s against 51 s for the analog part's deck alone at the same time, so about
33 s is expected where the analog part took 24.9 s.
