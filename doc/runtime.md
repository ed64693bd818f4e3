# Run times of the sign-off benches

## 1. Whole CI run

The CI run of commit 01ea7bb on 2026-12-25 (`bash .ci/run` on a clean clone with an empty HOME,
on this 8-core machine) took 12 min 45 s of wall time and 70.0 CPU-minutes (4121 s user, 79 s
system, `time`). It simulates the assembled analog core as its extracted layout, runs the
real-number model's bench at five corners and its planted fault, which reruns that bench at five
corners, and every configuration in signoff/ at once (`make signoff`): the cells' own and the
crossings' end within the first minute, while the specification's run took 414 s for its rows
and 284 s for its four faults. Before the signoff runs, the build (layouts, extraction, the
sequencer and the model), the tests and the latch-up check took 1 min 6 s. On a 2-core machine
the same CPU time needs about 35 minutes, within CI's 120.

Wall and CPU time vary by about a fifth from run to run on this machine. The CI runs of the same
circuits before the bias reference's added substrate tie took 15 min 7 s and 80.9 CPU-minutes
(commit 3fb8d36), 17 min 52 s and 98.0 CPU-minutes (commit f6c35d1) and 16 min 49 s and 92.0
CPU-minutes (commit 76b7536). The model bench runs its three whole-macro decks beside its block
runs, one ngspice each. While every corner of every bench runs at once the machine is
oversubscribed and each run takes longer than alone.

## 2. Benches

Table 1 lists each bench at the five corners beside its budget, from the CI run of 01ea7bb. Each
figure is the time in seconds from the run's deck (or command) being written to the last file of
its folder, with one ngspice thread a run (the model bench runs up to four at once) and every
run of the specification's configuration started as cores allow.

| Bench | Budget (a corner) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| function | 4 min | 301.7 | 313.4 | 312.2 | 299.7 | 313.0 |
| model (command: five block runs and the model) | 2 min | 132.9 | 136.7 | 135.4 | 128.6 | 119.7 |
| conv | 1.5 min | 72.7 | 74.6 | 70.2 | 79.0 | 79.5 |
| idd | 0.5 min | 47.5 | 47.0 | 42.9 | 41.6 | 45.4 |
| seq_flow (once, OpenROAD on two threads) | 0.5 min | 66.8 | - | - | - | - |
| wakeup | 1 min | 12.3 | 12.0 | 14.8 | 12.6 | 12.6 |
| pd | 0.5 min | 11.3 | 13.4 | 8.4 | 7.3 | 7.7 |
| startup | 0.5 min | 3.5 | 3.7 | 3.4 | 3.7 | 3.5 |
| nf | 0.5 min | 0.6 | 0.7 | 0.8 | 0.7 | 0.7 |
| stab | 0.5 min | 0.8 | 0.8 | 0.6 | 0.7 | 0.8 |
| vrloop | 0.5 min | 0.9 | 0.6 | 0.8 | 0.8 | 0.6 |
| offset (one run) | 0.5 min | 0.7 | 0.5 | 0.6 | 0.9 | 0.5 |
| s11 | 0.5 min | 0.4 | 0.3 | 0.5 | 0.5 | 0.4 |
| seq_sim (once) | 0.5 min | 0.1 | - | - | - | - |

The function bench is over its own 4-minute budget, the model bench over its 2 minutes, and idd
and seq_flow over theirs, while conv is within its 1.5 minutes in this run. Run alone at tt, conv
took 89.5 s and function 312 s on the assembled core (`signoff sim signoff/ilorcn.toml BENCH
--corner tt`, 2026-12-24), so function is over its budget when run alone as well. The 30-sample
mismatch runs at tt (offset, startup, vrloop) and the crossings' rows run besides.

## 3. Method

The transient benches use the trapezoidal method: conv at tt gave 14.718 dB at reltol 2e-3,
14.714 dB at 1e-3 and 14.697 dB with gear at reltol 1e-4 (`signoff sim` of scratch copies of
benches/conv.sp, 2026-12-23, schematic), so the method is within 0.02 dB. A 10 ps step in place
of 5 ps saved only 13% of conv's time at tt and moved its gain by 0.09 dB, and the KLU solver in
place of ngspice's default made conv 9% slower (scratch copies, 2026-12-23, extracted core), so
neither is used. idd averages 110 whole LO periods after 100 ns without the RF tone; pd settles
100 ns and holds its step at 2 ns between the clock edges.
