# Run times of the sign-off benches

## 1. Whole CI run

The CI run of commit 39599e8 on 2026-12-23 (`bash .ci/run` on a clean clone with an empty HOME,
on this 8-core machine) took 19 min 41 s of wall time and 76.0 CPU-minutes (4487 s user, 70 s
system, `time`). That is within the 30-minute budget on 8 cores, and on a 2-core machine the same
CPU time needs about 38 minutes, within CI's 120. It simulates the LNA, the quad and the bias as
their extracted layouts, runs the real-number model's bench at five corners and its planted fault,
which reruns that bench at five corners (594 s of wall time for the four faults together), and
`make rcn-sweep` (about 8 s). The CI run of commit a67ca06 before the rebalanced core took
19 min 29 s and 72.4 CPU-minutes; the active-current row at every corner adds four idd runs. The CI run of commit 8ce4389
(the same circuits and benches) took 18 min 55 s and 72.8 CPU-minutes, and `signoff run
signoff/ilorcn.toml --release` in its clone 17 min 47 s and 70.3 CPU-minutes.

## 2. Benches

Table 1 lists each bench at the five corners beside its budget, from the same run. Each figure is
the time in seconds from the run's deck (or command) being written to the last file of its
folder, with one ngspice thread a run and at most eight runs at once on eight cores.

| Bench | Budget (a corner) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| function | 4 min | 278.1 | 286.7 | 282.1 | 266.9 | 264.0 |
| model (command: five block runs and the model) | 2 min | 202.1 | 221.8 | 211.8 | 224.7 | 221.7 |
| conv | 1.5 min | 76.1 | 74.0 | 77.3 | 68.3 | 67.3 |
| idd | 0.5 min | 40.2 | 51.0 | 46.7 | 47.4 | 48.3 |
| seq_flow (once, OpenROAD on two threads) | 0.5 min | 61.9 | - | - | - | - |
| wakeup | 1 min | 9.8 | 11.2 | 9.8 | 10.0 | 9.6 |
| pd | 0.5 min | 8.4 | 12.0 | 9.0 | 7.6 | 6.1 |
| startup | 0.5 min | 2.2 | 2.4 | 2.1 | 2.5 | 2.4 |
| nf | 0.5 min | 0.7 | 0.7 | 0.7 | 0.8 | 0.7 |
| stab | 0.5 min | 0.6 | 0.7 | 0.5 | 0.6 | 0.5 |
| vrloop | 0.5 min | 0.7 | 0.6 | 0.6 | 0.7 | 0.7 |
| offset (one run) | 0.5 min | 0.4 | 1.0 | 0.5 | 0.9 | 0.7 |
| s11 | 0.5 min | 0.4 | 0.4 | 0.3 | 0.4 | 0.4 |
| seq_sim (once) | 0.5 min | 0.1 | - | - | - | - |

The function bench is over its own 4-minute budget on the extracted core, the model bench over
its 2 minutes (its own copy of the conv run is about 80 s of that), and idd and seq_flow over
the 0.5 minutes of a small bench. The 30-sample mismatch runs at tt (offset, startup, vrloop) and
the crossings' rows run besides.

## 3. Method

The transient benches use the trapezoidal method: conv at tt gave 14.718 dB at reltol 2e-3,
14.714 dB at 1e-3 and 14.697 dB with gear at reltol 1e-4 (`signoff sim` of scratch copies of
benches/conv.sp, 2026-12-23, schematic), so the method is within 0.02 dB. A 10 ps step in place
of 5 ps saved only 13% of conv's time at tt and moved its gain by 0.09 dB, and the KLU solver in
place of ngspice's default made conv 9% slower (scratch copies, 2026-12-23, extracted core), so
neither is used. idd averages 110 whole LO periods after 100 ns without the RF tone; pd settles
100 ns and holds its step at 2 ns between the clock edges.
