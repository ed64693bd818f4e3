# Run times of the sign-off benches

## 1. Whole CI run

The CI run of commit 76b7536 on 2026-12-24 (`bash .ci/run` on a clean clone with an empty HOME,
on this 8-core machine) took 16 min 49 s of wall time and 92.0 CPU-minutes (5431 s user, 90 s
system, `time`). It simulates the assembled analog core as its extracted layout, runs the
real-number model's bench at five corners and its planted fault, which reruns that bench at five
corners, and every configuration in signoff/ at once (`make signoff`): the cells' own and the
crossings' end within the first minute, while the specification's run took 535 s for its rows
and 386 s for its four faults. Before the signoff runs, the build (layouts, extraction, the
sequencer and the model) and the tests took 1 min 26 s. On a 2-core machine the same CPU time
needs about 46 minutes, within CI's 120.

The CI run of commit 5a1e762, the same circuits with the model bench's runs one after another,
took 20 min 48 s and 82.2 CPU-minutes (spec 572 s, faults 595 s): the faults' rerun of the model
bench, two corners at a time, was the longest part. The model bench now runs its three
whole-macro decks beside its block runs, one ngspice each, which brought the wall time under the
19 min 19 s of the CI run of commit 4ffd22e (74.7 CPU-minutes, before the core was assembled).
The cost is CPU time: while every corner of every bench runs at once the machine is
oversubscribed, and each run takes longer (function 411 to 439 s against 298 to 308 s in the
run of 5a1e762), so the CPU-minutes rose from 82.2 to 92.0, over the plan's 90.

## 2. Benches

Table 1 lists each bench at the five corners beside its budget, from the CI run of 76b7536. Each
figure is the time in seconds from the run's deck (or command) being written to the last file of
its folder, with one ngspice thread a run (the model bench runs up to four at once) and every
run of the specification's configuration started as cores allow.

| Bench | Budget (a corner) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| function | 4 min | 411.2 | 416.9 | 426.6 | 439.0 | 420.9 |
| model (command: five block runs and the model) | 2 min | 152.2 | 171.6 | 166.1 | 174.9 | 144.6 |
| conv | 1.5 min | 107.8 | 114.5 | 106.1 | 99.2 | 101.1 |
| idd | 0.5 min | 61.0 | 55.1 | 54.4 | 51.8 | 51.6 |
| seq_flow (once, OpenROAD on two threads) | 0.5 min | 70.0 | - | - | - | - |
| wakeup | 1 min | 13.5 | 15.6 | 14.8 | 15.8 | 14.9 |
| pd | 0.5 min | 10.5 | 16.1 | 8.5 | 10.3 | 9.6 |
| startup | 0.5 min | 4.0 | 3.7 | 4.1 | 5.5 | 4.4 |
| nf | 0.5 min | 0.8 | 1.3 | 1.5 | 1.1 | 1.1 |
| stab | 0.5 min | 0.8 | 0.9 | 0.9 | 0.7 | 1.1 |
| vrloop | 0.5 min | 0.9 | 1.0 | 0.9 | 0.8 | 0.6 |
| offset (one run) | 0.5 min | 0.8 | 0.8 | 0.6 | 0.8 | 0.6 |
| s11 | 0.5 min | 0.4 | 0.4 | 0.5 | 0.4 | 0.4 |
| seq_sim (once) | 0.5 min | 0.1 | - | - | - | - |

The function bench is over its own 4-minute budget, the model bench over its 2 minutes, and
idd, conv and seq_flow over theirs. Run alone at tt, conv took 89.5 s and function 312 s on the
assembled core against 83.3 s and 305 s for the core of commit 4ffd22e on the same day
(`signoff sim signoff/ilorcn.toml BENCH --corner tt`), so most of the excess above is the
oversubscription. The 30-sample mismatch runs at tt (offset, startup, vrloop) and the crossings'
rows run besides.

## 3. Method

The transient benches use the trapezoidal method: conv at tt gave 14.718 dB at reltol 2e-3,
14.714 dB at 1e-3 and 14.697 dB with gear at reltol 1e-4 (`signoff sim` of scratch copies of
benches/conv.sp, 2026-12-23, schematic), so the method is within 0.02 dB. A 10 ps step in place
of 5 ps saved only 13% of conv's time at tt and moved its gain by 0.09 dB, and the KLU solver in
place of ngspice's default made conv 9% slower (scratch copies, 2026-12-23, extracted core), so
neither is used. idd averages 110 whole LO periods after 100 ns without the RF tone; pd settles
100 ns and holds its step at 2 ns between the clock edges.
