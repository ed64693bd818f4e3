# Run times of the sign-off benches

The latest CI run, of commit 69caebc on 2026-12-23 (`bash .ci/run` on a clean clone with an empty
HOME, this 8-core machine), with the LNA, quad and bias extracted, took 14 min 37 s of wall time
and 84.7 minutes of CPU time (5022 s user, 59 s system, `/usr/bin/time`): within the 30-minute
budget and under 90 CPU-minutes; on a 2-core machine the same CPU time needs about 45 minutes,
within CI's 120. The run before the floating islands were folded (commit 0570a19) took 16 min
56 s and 98.9 CPU-minutes. The per-bench table below is still that of the schematic run of
commit c3a1edc; the function bench takes about twice its schematic time on the extracted core.

The times below are from the CI run of commit c3a1edc on 2026-12-23 (`bash .ci/run` on a clean
clone with an empty HOME, on this 8-core machine; `signoff run` with its default parallelism,
one ngspice thread per run). Each figure is the time from the run's deck being written to its
last log line (ngspice and the post script), in seconds. With one thread a run and at most
eight runs at once on eight cores it stands for the run's CPU time. All benches simulate
schematics.

Table 1 lists each bench at the five corners beside its budget.

| Bench | Budget (a corner) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| function | 4 min | 375.6 | 416.8 | 391.7 | 420.3 | 389.1 |
| conv | 1.5 min | 123.5 | 118.7 | 122.4 | 115.1 | 103.7 |
| idd (tt only) | 0.5 min | 63.7 | - | - | - | - |
| pd | 0.5 min | 9.1 | 14.6 | 9.6 | 9.0 | 8.7 |
| wakeup | 1 min | 11.9 | 15.2 | 11.4 | 12.9 | 11.9 |
| nf | 0.5 min | 1.8 | 1.3 | 1.9 | 1.9 | 1.2 |
| s11 | 0.5 min | 1.0 | 0.8 | 0.8 | 0.9 | 0.8 |
| stab | 0.5 min | 0.8 | 0.7 | 1.2 | 1.1 | 0.7 |
| startup | 0.5 min | 2.5 | 4.0 | 2.5 | 2.7 | 2.3 |
| offset (one run) | 0.5 min | 0.6 | 0.5 | 0.6 | 0.6 | 0.5 |
| vrloop | 0.5 min | 0.7 | 0.7 | 0.8 | 0.9 | 0.7 |

The 30-sample mismatch runs at tt (offset, startup, vrloop), the sequencer's bench and the crossings'
row run besides. The three planted faults took 13 s together. The function, conv and idd benches
are over their own budgets: the 192u/0.3u quad doubled the run time of the transient benches
(doc/failures.md), and idd runs the kit-cell sequencer as a second circuit in its run.

The whole of `.ci/run` (install check, build, measurement tests and both sign-off runs) took
8 min 22 s of wall time and 50.0 minutes of user CPU time (`/usr/bin/time`), within the 30-minute
and 90 CPU-minute budgets. On a 2-core machine the same CPU time needs about 25 minutes, within
CI's 120.

The transient benches use the trapezoidal method: conv at tt gave 14.718 dB at reltol 2e-3,
14.714 dB at 1e-3 and 14.697 dB with gear at reltol 1e-4 (`signoff sim` of scratch copies of
benches/conv.sp, 2026-12-23), so the method is within 0.02 dB. idd averages 110 whole LO periods
after 100 ns without the RF tone; pd settles 100 ns and holds its step at 2 ns between the clock
edges.

The sequencer's flow bench seq_flow (`make seq-flow`: the stock OpenROAD flow on two threads and
two sta runs) took 65 s of wall time and 77 s of CPU time on its own, and 71 s and 84 s under
`signoff sim` (`/usr/bin/time`, 2026-12-23). It is not in the CI runs above.
