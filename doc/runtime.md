# Run times of the sign-off benches

## 1. Whole CI run

The CI run of commit a67ca06 on 2026-12-23 (`bash .ci/run` on a clean clone with an empty HOME,
on this 8-core machine) took 19 min 29 s of wall time and 72.4 CPU-minutes (4276 s user, 68 s system,
`/usr/bin/time`). That is within the 30-minute budget on 8 cores, and on a 2-core machine the
same CPU time needs about 36 minutes, within CI's 120. It simulates the LNA, the quad and the
bias as their extracted layouts and includes the real-number model's bench at five corners and
its planted fault, which reruns that bench at five corners (605 s of wall time for the four
faults together). The CI run of commit dbfbca2 before it, with the same circuits and benches,
took 20 min 44 s and 77.7 CPU-minutes, and `signoff run signoff/ilorcn.toml --release` in its
clone 21 min 8 s and 84.5 CPU-minutes.

## 2. Benches

Table 1 lists each bench at the five corners beside its budget, from the same run. Each figure is
the time in seconds from the run's deck (or command) being written to the last file of its
folder, with one ngspice thread a run and at most eight runs at once on eight cores.

| Bench | Budget (a corner) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| function | 4 min | 274.6 | 283.7 | 277.4 | 270.9 | 270.2 |
| model (command: five block runs and the model) | 4 min | 190.4 | 210.6 | 205.9 | 207.3 | 202.0 |
| conv | 1.5 min | 86.2 | 86.1 | 83.6 | 73.1 | 73.1 |
| idd (tt only) | 0.5 min | 40.4 | - | - | - | - |
| seq_flow (once, OpenROAD on two threads) | 0.5 min | 62.4 | - | - | - | - |
| wakeup | 1 min | 11.0 | 11.3 | 10.8 | 11.5 | 12.4 |
| pd | 0.5 min | 6.6 | 10.2 | 6.1 | 6.4 | 6.6 |
| startup | 0.5 min | 2.3 | 2.7 | 3.0 | 3.4 | 3.7 |
| nf | 0.5 min | 0.8 | 0.8 | 1.1 | 0.7 | 0.7 |
| stab | 0.5 min | 0.6 | 0.6 | 0.9 | 0.9 | 0.8 |
| vrloop | 0.5 min | 0.5 | 0.7 | 0.6 | 0.8 | 0.4 |
| offset (one run) | 0.5 min | 0.5 | 0.5 | 0.8 | 0.6 | 0.4 |
| s11 | 0.5 min | 0.4 | 0.4 | 0.5 | 0.4 | 0.4 |
| seq_sim (once) | 0.5 min | 0.1 | - | - | - | - |

The model bench's time is the sum of its runs: at tt in a run of its own (`signoff sim`,
2026-12-23) the LNA's run took 36 s, the mixer stage's 108 s, the gain run 90 s, the NF
estimate 1 s, the wake-up run 15 s and the model 3 s. The function bench is over its own
4-minute budget on the extracted core, and seq_flow over the 0.5 minutes of a small bench. The
30-sample mismatch runs at tt (offset, startup, vrloop) and the crossings' row run besides.

## 3. Method

The transient benches use the trapezoidal method: conv at tt gave 14.718 dB at reltol 2e-3,
14.714 dB at 1e-3 and 14.697 dB with gear at reltol 1e-4 (`signoff sim` of scratch copies of
benches/conv.sp, 2026-12-23, schematic), so the method is within 0.02 dB. A 10 ps step in place
of 5 ps saved only 13% of conv's time at tt and moved its gain by 0.09 dB, and the KLU solver in
place of ngspice's default made conv 9% slower (scratch copies, 2026-12-23, extracted core), so
neither is used. idd averages 110 whole LO periods after 100 ns without the RF tone; pd settles
100 ns and holds its step at 2 ns between the clock edges.
