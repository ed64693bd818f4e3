# Model: timed real-number model of the front-end

`model/ilorcn_model.sv` holds module `ilorcn_model`, a timed real-number model of ILO-RCN for
Icarus Verilog (`iverilog -g2012`). It works on the complex envelope about the LO (5.495 GHz):
the input is the envelope of the source EMF, sampled every DT, and the IF is the real part of the
filtered output envelope, so a tone at LO+5 MHz gives a 5 MHz IF. Each step passes the EMF and its
seeded noise through the LNA's transconductance, the mixer stage's transimpedance and the IF
pole, then gates the result with the wake-up. The block values come from the block runs and are
held for a run. They are real input ports, not parameters, because the sign-off run reads them
from a file at run time. The model prints nothing.

## 1. Equations

The model evaluates the following, each once. E is the source EMF, I_D the RF current into the
LNA drain D, Rs = 50 ohm and T = temp_c + 273.15 K.

    LNA          i = G_N * e * (1 - |e|^2 / A_lna^2)
    mixer        v = Z0 * i * (1 - |i|^2 / A_mix^2)
    IF pole      1/|Z(f)|^2 = (1 + (f/fp)^2) / Z0^2, through |Z| at 10 and 15 MHz
                 y[k] = a * y[k-1] + (1 - a) * v[k],  a = exp(-2*pi*fp*DT)
    noise        F = F_lna + S_mix / (4*k*T*Rs*G_N^2)
    wake-up      g = 1 - exp(-(t - t_EN) / tau),  tau = t_wake / ln(100)
    IF           v_if = g * Re(y)

For two equal tones of EMF amplitude A, the LNA's IM3 referred to the source is A^3/A_lna^2 and
the mixer stage's is (G_N*A)^3/A_mix^2 in test amperes at D. Both products have the sign of
compression, so they add in phase and the cascade's intercept is
1/A^2 = 1/A_lna^2 + 1/(A_mix/G_N)^2, with IIP3 = A^2/(8*Rs). The gain per volt at the matched
input RFIN is G_N*|Z(f)|/h_in, with V_RFIN = h_in*E.

The IF pole is discretised exactly for an input held over each step, which at DT = 2 ns reads
0.0014 dB high at 5 MHz with a 20 MHz pole. A pair with no roll-off (Z15 equal to Z10) gives an
infinite fp and a = 0. A pair that rises with frequency is taken as flat at Z10, and so is
it in the sign-off run's equations.

The seeded noise is an EMF with the one-sided PSD 4kT*Rs*F at every RF frequency. Each envelope
component then takes a variance of 4kT*Rs*F/DT from `$dist_normal`, and the IF receives the noise
of both sidebands, so F is the DSB noise factor that the project's NF estimate gives. Every rise
of noise_en restarts the noise from the seed. Note that T is the run's temp_c, so a noise factor
quoted at T0 = 290 K is reproduced with temp_c = 16.85.

The wake-up gain is within 1% of its final value exactly t_wake after EN rises. SETTLED rises
at t_wake and READY at t_ready after EN, timed to the picosecond rather than to the step. EN low
brings v_if to zero and READY and SETTLED low at once, between steps too, and cancels a wake-up
in progress.

## 2. Ports

Table 1 lists the ports. The block values use the names of the sign-off run's parameter file
(section 3); h_in is used only by the run.

| Port | Direction | Unit | Function |
|---|---|---|---|
| DT | parameter | s | time step, 1 ns by default, 2 ns in both benches |
| g_n_s, a_lna_v, z_mix10_ohm, z_mix15_ohm, a_mix_a, f_lna, s_mix_a2hz, temp_c, t_wake_s, t_ready_s | in, real | as Table 2 | block values |
| seed | in, int | | seed of the noise |
| e_re, e_im | in, real | V | envelope of the source EMF about the LO, sampled at each step |
| EN | in | | 1 wakes the front-end, 0 powers it down |
| noise_en | in | | 1 adds the seeded noise |
| v_if | out, real | V | differential IF |
| SETTLED | out | | gain within 1% of final |
| READY | out | | the sequencer's READY |

Table 2 lists the block values and the block run that supplies each at a corner.

| Name | Unit | Meaning | Block run |
|---|---|---|---|
| g_n_s | A/V | G_N, short-circuit RF current at D per volt of source EMF (about 7.5 mS at tt) | LNA two-tone deck, its .ac runs (benches/model_lna.sp) |
| h_in | V/V | RFIN voltage per volt of source EMF (about 0.5 when matched) | gain run at LO+5 MHz (twotone_gain) |
| a_lna_v | V peak | LNA intercept as a source EMF | LNA two-tone (twotone_lna) |
| z_mix10_ohm, z_mix15_ohm | ohm | \|V_IF\| / \|I_D\| at 10 and 15 MHz IF | mixer two-tone at LO+10/15 MHz (twotone_mixer) |
| a_mix_a | A peak | mixer-stage intercept in test current at D | mixer two-tone at LO+10/15 MHz (twotone_mixer) |
| f_lna | | LNA noise factor, linear | LNA .noise |
| s_mix_a2hz | A^2/Hz | mixer stage's input-referred noise current PSD at D | NF estimate (nf bench) |
| temp_c | degC | corner temperature | the corner |
| t_wake_s | s | EN to gain within 1% | wake-up bench (wakeup, t_wake_us) |
| t_ready_s | s | EN to READY | wake-up bench (wakeup, t_ready_us) |
| seed | | noise seed, an integer | fixed by the caller |

## 3. Sign-off run

`model/ilorcn_model_run.sv` (module `ilorcn_model_run`) is built by `make model` and run as
`vvp build/model/ilorcn_model_run.vvp +params=FILE`. FILE holds lines `name = value` with the
twelve names of Table 2 in SI units, and `#` starts a comment. A missing, repeated, unknown or
garbled name, a value that is not a number (an integer for seed), a non-positive gain,
impedance, intercept or delay, F_lna below 1, a negative S_mix or a temperature below absolute
zero ends the run with `$fatal`, and vvp then exits with status 1. A pair with Z15 at or above
Z10 has no one-pole fit and is taken as flat at Z10, in the model and in its equations alike.

The run steps the model at 2 ns and measures on its IF with Goertzel bins over 1 us windows, each
window after 1 us of settling. Table 3 lists the figures that it prints, one `name = number`
line each.

| Figure | Stimulus and measurement |
|---|---|
| gain_db | one tone at LO+5 MHz, -40 dBm available, EN high beyond t_wake: IF at 5 MHz over h_in*E |
| gain_eq_db | 20*log10(G_N*\|Z(5 MHz)\|/h_in) from the equations |
| iip3_dbm | tones at LO+10 and LO+15 MHz, -30 dBm each, noise off: the 5 MHz IM3 referred to the source through the gain at 5 MHz |
| iip3_eq_dbm | the cascade equation |
| nf_db | 10*log10(F) from the equation |
| nf_sim_db | no input, noise on: one-sided IF PSD from 3 to 7 MHz over 300 windows, divided by 2 (both sidebands), the EMF gain squared and 4kT*Rs |
| t_wake_us | EN to SETTLED rising |
| t_wake_if_us | EN to the model step from which the IF (a constant envelope at -40 dBm) stays within 1% of final; it must be within one step of t_wake_us |
| t_ready_us | EN to READY rising |

The NF estimate spans 1500 bins, so its standard deviation is 0.11 dB (0.105 dB over 24 seeds),
and nf_sim_db is held within 0.5 dB of nf_db. The bins from 3 to 7 MHz lie on both sides of
5 MHz, so an IF pole at 20 MHz biases the estimate by only -0.016 dB.

## 4. Self-check

`make model-test` (mk/model.mk) runs the testbench `tb/ilorcn_model_tb.sv` and then the sign-off
run on `tests/cases/model_case.params` and on garbled copies of it. It fails unless the bench
closes with 0 failed, every figure is within its tolerance of `tests/cases/model_case.expect`
and every garbled copy is rejected. The whole target, compilation included, takes about 5 s.

The bench's known answers are worked by hand in its opening comment: G_N 10 mS, A_lna 2 V and
A_mix 20 mA give a cascade IIP3 of 6.9897 dBm (10 dBm for either stage alone), F_lna 2 and an
S_mix of 8*4kT*Rs*G_N^2 at 290 K give F = 10, and Z10 = 447.21 ohm and Z15 = 400 ohm give Z0
500 ohm, fp 20 MHz and a gain of 19.7367 dB at 5 MHz. A factor of 2 in any value moves a gain by
6 dB or an intercept or noise factor by 3 dB, and a swapped sign in either stage's product sends
the cascade's IIP3 above 38 dBm, so the tolerances of Table 4 catch both.

Table 4 lists the checks of `make model-test` and their results.

| Check | Want | Tolerance | Result |
|---|---|---|---|
| IF zero, READY and SETTLED low with EN low from time zero | | exact | pass |
| SETTLED and READY after EN, one edge each | 0.4 us, 1.0 us | 1 ps | 0.4000, 1.0000 us |
| IF gain outside 1% at 0.399 us, inside from 0.401 us on | | | pass |
| Z0 and fp from Z10 and Z15 | 500 ohm, 20 MHz | 1e-9 relative | pass |
| gain at 5 MHz, IF pole at 20 MHz | 19.7367 dB | 0.01 dB | 19.7380 dB |
| gain at 5 MHz, flat at 300 ohm (pole coefficient 0) | 15.5630 dB | 0.01 dB | pass |
| IIP3 of the cascade, the LNA alone, the mixer stage alone | 6.9897, 10, 10 dBm | 0.05 dB | pass |
| noise factor from the equation | 10 | 1e-9 relative | pass |
| NF from the seeded noise | 10 dB | 0.5 dB | 10.068 dB |
| the same seed repeats the noise, another seed does not | | exact | pass |
| EN low between steps, the tone at the IF before: IF zero, READY and SETTLED low 1 ps later, and for 100 steps | | exact | pass |
| a 0.2 us EN pulse raises neither flag; the next wake-up counts from its own EN | 0.4 us, 1.0 us | 1 ps | pass |
| run on the case: gain_db, iip3_dbm, nf_sim_db | 19.7367 dB, 6.9897 dBm, 10 dB | 0.01, 0.05, 0.5 dB | 19.7380 dB, 6.9929 dBm, 10.0684 dB |
| run on the case: gain_eq_db, iip3_eq_dbm, nf_db | 19.7367 dB, 6.9897 dBm, 10 dB | 0.0001 | pass |
| run on the case: t_wake_us, t_wake_if_us, t_ready_us | 0.4000, 0.4010, 1.0000 us | 0.0001 us | pass |
| run on a copy with a missing, repeated, unknown or garbled name, a garbled value, a line without "=" or a non-integer seed | rejected | | 7 of 7 rejected |

The bench closed with `25 passed, 0 failed`. Every one of eleven deliberate faults in the model
(either product's sign, A_lna doubled, G_N doubled, the noise PSD halved, G_N not squared in
the Friis term, the noise on one component only, the pole at twice fp, tau from ln(10), no
cancelling of a wake-up, no muting at once) made at least one check fail.

## 5. Block runs of the sign-off bench

The sign-off bench model (benches/model.sh, a command bench of signoff/ilorcn.toml) runs at each
corner through the corner's header and netlist, so the LNA, the quad and the bias are their
extracted layouts. Table 5 lists its runs in order and the values that each gives the parameter
file (meas/ilorcn_model.py, tests in tests/test_model_meas.py).

| Run | Deck | Gives |
|---|---|---|
| LNA | benches/model_lna.sp: D held at VDD by a 0 V source, LO static in state A; .ac, .noise, then tones at 5.49 and 5.51 GHz at -30 dBm over 100 ns | g_n_s (the Norton current per volt of EMF at 5.5 GHz), f_lna, a_lna_v (the lower of the two products) |
| mixer | benches/model_mixer.sp: two test currents of g_n_s times the -30 dBm EMF into D at LO+10 and LO+15 MHz, RFIN terminated, LO running, 200 ns after 100 ns | z_mix10_ohm, z_mix15_ohm, a_mix_a (the 5 MHz IM3 referred to D through the gain run's transimpedance at 5 MHz) |
| gain | benches/conv.sp, the conv bench's deck | the transistors' conversion gain (tr_gain_db), h_in (V_RFIN over the EMF at 5.5 GHz in the whole macro) |
| NF | benches/nf.sp | s_mix_a2hz from the macro's DSB NF estimate at 5 MHz and f_lna |
| wake-up | benches/wakeup.sp, the sequencer's d_cosim copy with the root filled in | t_wake_s, t_ready_s |

The tones at LO+10 and LO+15 MHz put the IM3 product 2f1-f2 at 5 MHz, where the second-order
product f2-f1 lands too, and 2f2-f1 at 20 MHz, where no second-order product lands. The bench
prints the mixer stage's intercept from the 20 MHz product beside the 5 MHz one
(mix_iip3_20mhz_dbm, referred through the transimpedance at 15 MHz), and the model takes the
5 MHz one. With mismatch the two bins moved against each other by at most 0.08 dB in three
fixed-seed samples at tt, so second-order products change the 5 MHz figure by at most 0.1 dB
(`make two-tone-im2` on the schematic of commit a67ca06; `make two-tone` repeats it with the stage
runs).

The LNA's input division is taken from the gain run and not from the LNA run, whose shorted drain
removes the feedback of the drain's swing through Cgd (doc/failures.md). The bench prints the
block figures (lna_*, mix_*, blocks_iip3_dbm, tr_*), the model's own figures (Table 3) and
gain_err_db, the absolute difference between the model's gain_db and tr_gain_db. The rows iip3
and model_agreement judge iip3_dbm and gain_err_db; the datasheet (doc/datasheet.md, Section 5)
lists them at every corner. The planted fault lna_replica_width_zero (tests/faults/) widens the
LNA's replica tenfold and is caught by the row iip3.

