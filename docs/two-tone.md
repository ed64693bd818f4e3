# Two-tone linearity of the LNA, the mixer stage and the macro (schematic)

## 1. Method

The linearity of ILO-RCN is measured in three transient runs at each corner. The LNA runs in
the macro with the LO static, the mixer stage runs from the LNA drain D onward with a test
current at D, and the whole macro (ilorcn_analog) runs from the 50-ohm source. The first two
give the stage intercepts that the model cascades, the third gives the cascade directly. Every
run uses a 5 ps step, the trapezoidal method at reltol 1e-3 (as benches/conv.sp) and writes
exactly one coherent window after its settling. The DFT bins and all figures below come from
meas/ilorcn_twotone.py (tests in tests/test_twotone.py).

Table 1 lists the benches (char/twotone.toml, decks in char/twotone/). Every deck uses
ilorcn_analog_open, the macro's one wiring, with the IF loaded by 10 kohm parallel 2 pF and the
enables held inactive by kit tie cells. The running LO is 5.495 GHz, 1.2 V peak-to-peak
differential, 20 ps edges, common mode 0.30 V, through 50 ohm a side.

| Bench | Circuit and stimulus | Window | Read |
|---|---|---|---|
| twotone_lna | LO static in state A (LOP 0.6 V, LON 0 V through 50 ohm); tones at 5.49 and 5.51 GHz from the source | 100 ns after 100 ns | M1's channel current at the tones and at 5.47 and 5.53 GHz; the short-circuit current at D per volt of EMF (gn1, gn2) |
| twotone_mixer | LO running; RFIN terminated in 50 ohm, the LNA biased; two test currents into D at LO+2df and LO+3df | 1/df after 100 ns | the test currents; the differential IF at df, 2df, 3df and 4df; gn between the tones; switch currents |
| twotone_macro | LO running; tones at LO+2df and LO+3df from the source | 1/df after 100 ns | source EMF at the tones; the IF as above; switch currents |
| twotone_gain | LO running; one tone at LO+df, -40 dBm | 1/df after 100 ns | IF at df per volt of EMF and per volt at RFIN; gn at LO+df; switch currents |

The tones sit at LO+10 and LO+15 MHz (df = 5 MHz), so the IM3 product 2f1-f2 is at 5 MHz in
the IF and 2f2-f1 at 20 MHz, and every product lies on the 5 MHz grid of the 200 ns window. The
in-band case uses df = 1 MHz (LO+2 and LO+3 MHz, IM3 at 1 MHz, 1 us window).

### 1.1 Levels and intercepts

A level is the available power of one tone from the 50-ohm source, P = E^2/(8*50) with E the
tone's peak EMF. Levels run from -35 to -25 dBm a tone in 2 dB steps at tt, and from -29 to
-25 dBm at the four other corners. For tones x1 at f1 and x2 at f2 at a stage's input and a
product y referred to that input, the intercept amplitude is A = sqrt(x1^2 x2 / y) for 2f1-f2
and A = sqrt(x1 x2^2 / y) for 2f2-f1. When A is a source EMF, IIP3 = A^2/(8*50).

### 1.2 The interface between the stages

The LNA stage's output is the RF current that it injects into D, defined as its short-circuit
(Norton) current I_N. Its gain G_N = I_N/E, in amperes per volt of source EMF, comes from two
.ac runs in the same deck: the ratio of the drain voltage's response to the source and to a
test ampere at D. Node D sees the same impedance in both, so the ratio does not depend on the
load. At tt G_N is 7.53 mS per volt of EMF, about 14 mS per volt at RFIN.

The LNA's products are read in M1's channel current (the device's internal current
@n.xa.xlna.xm1.nsg13_lv_nmos[ids]) under the macro's load, because the channel is the only
nonlinear source that the LNA puts at D. Its fundamental is 0.82 of I_N at tt, the rest flowing
through Cgd, which is linear, so the products are referred to the source through G_N.

The mixer stage is everything from D onward (transformer, quad, tail and loads). The LNA stays
present and biased with RFIN terminated in 50 ohm, so node D sees the LNA's own output
admittance as in the macro. The stage is driven by two ideal current sources into D, each of
G_N*E(P), so every level drives the network as the LNA does at P. Its product at df is referred
to its input through the transimpedance at df, Z = V_IF(df) / (G_N*E) from the gain run at
LO+df. The stage's intercept in test amperes, divided by G_N, is its IIP3 referred to RFIN.

The cascade is computed with the products adding in phase:

    1/A^2 = 1/A_lna^2 + 1/A_mix^2    (A: intercepts as source EMFs)

which is 1/IIP3 = 1/IIP3_lna + G_lna/IIP3_mix in power, IIP3_mix in the mixer stage's own input
units and G_lna the LNA's gain to them. In-phase addition gives the lowest IIP3 that the two
stages can produce. The stage whose term is the larger sets the cascade.

### 1.3 Products, fits and slopes

For the mixer stage and the macro the 5 MHz product is referred through the gain at 5 MHz from
the gain run, not through the fundamentals' gain at 10 and 15 MHz. The 20 MHz product is
referred through the gain at f2 and printed beside it, because f2-f1 (second order) lands in the
5 MHz bin and nothing of second order lands at 20 MHz. For the LNA each product is referred
through G_N at the nearer tone, and its figure is the lower of the two.

Slopes are least-squares fits (scipy) of each output in dB against the input level in dB. The
fundamental's slope must be within 0.1 of 1, and the slope of each product that sets the
intercept within 0.1 of 3 (both products for the LNA, the 5 MHz product for the mixer stage and
the macro). IIP3 from the fit is the crossing of the least-squares lines of slope 1 and 3, which
is the mean of the per-level figures.

### 1.4 Switch currents

The quad's switch currents are read two ways in the mixer-stage and macro runs. The device
figure is each switch's channel current (@n.xa.xq.xmN.nsg13_lv_pmos[ids], N = 2 to 5). The port
figure uses 0 V probes in ilorcn_analog_open's QIFP and QIFN, each of which carries one on
switch and one off switch (M2 and M4, M3 and M5). A switch counts as on while its gate is at
least 0.4 V below the other LO line, two thirds of the 0.6 V differential swing. That leaves
out the crossings, where the two switches of a pair share the current and the quad's source
nodes follow the LO's common mode, so that every channel current dips whatever the RF level. The
least on-switch current is the smallest channel current of any on switch over the window. The
gain run gives the same figure at -40 dBm as the baseline.

## 2. Runs

The figures are from schematic simulation. The command is `make two-tone` (mk/twotone.mk) at
commit 60ed7dd on 2026-12-23, on the circuit of that revision. The LNA's runs were then
repeated with 100 ns of settling in place of 50 ns (commit 3428508, `make two-tone-levels
TWOTONE_STAGES=twotone_lna`), because its products moved by 0.3 dB between the two. The other
decks are the same in both commits. `make two-tone-table` printed the tables into
build/twotone/two_tone.txt.

## 3. Results

Table 2 lists the intercepts at the five corners, in dBm a tone at RFIN.

| Corner | LNA | Mixer stage, referred to RFIN | Cascade computed | Macro measured | Set by | Slopes outside 0.1 | Least on-switch current at -25 dBm, macro / mixer stage (uA) |
|---|---|---|---|---|---|---|---|
| tt | 3.98 | -2.60 | -3.46 | -1.96 | mixer stage (82%) | none | 38.1 / 41.4 |
| ss_cold | 0.19 | -1.79 | -3.92 | -0.30 | mixer stage (61%) | LNA, macro | 28.8 / 30.8 |
| ss_hot | 4.94 | -2.30 | -3.05 | -1.88 | mixer stage (84%) | none | 55.8 / 58.1 |
| ff_cold | 3.79 | -2.67 | -3.55 | -2.50 | mixer stage (82%) | LNA | 30.8 / 31.2 |
| ff_hot | 5.95 | -3.27 | -3.76 | -3.24 | mixer stage (89%) | LNA | 57.7 / 57.1 |

The mixer stage sets the cascade at every corner, with 61% (ss_cold) to 89% (ff_hot) of
1/IIP3. The macro measures 0.5 to 3.6 dB above the cascade computed, and at or above the mixer
stage alone at every corner, so the products of the two stages partly cancel in the macro. The gap
is largest at ss_cold, where the LNA's share is largest. The worst macro figure is -3.24 dBm
(ff_hot), 14.8 dB above the -18 dBm row. Earlier whole-macro runs gave -1.8, -3.1 and -0.2 dBm
at tt, ff_hot and ss_cold.

Table 3 lists the slopes of the fits.

| Corner | LNA fund / 5.47 GHz / 5.53 GHz | Mixer stage fund / 5 MHz / 20 MHz | Macro fund / 5 MHz / 20 MHz |
|---|---|---|---|
| tt | 1.00 / 3.08 / 2.93 | 0.99 / 2.97 / 2.99 | 0.99 / 3.05 / 3.18 |
| ss_cold | 1.01 / 2.85 / 2.85 | 0.98 / 3.03 / 3.11 | 0.99 / 2.86 / 3.35 |
| ss_hot | 1.00 / 3.00 / 2.98 | 0.98 / 2.97 / 2.98 | 0.98 / 2.97 / 3.00 |
| ff_cold | 1.00 / 2.51 / 2.72 | 0.98 / 2.92 / 2.89 | 0.99 / 2.94 / 3.21 |
| ff_hot | 1.00 / 3.31 / 3.45 | 0.98 / 3.07 / 3.06 | 0.98 / 2.98 / 3.03 |

The mixer stage's slopes hold at every corner. The LNA's products do not grow as a pure third
power at ss_cold, ff_cold and ff_hot. Its products are small (-50 to -78 dBc) and its two
products differ by up to 1 dB. The likely cause is M1's bias in moderate inversion, near where
its third-order transconductance changes sign, so that higher-order terms are not negligible. Its per-level
IIP3 spans 0.03 to 0.43 dBm at ss_cold, 3.49 to 4.50 dBm at ff_cold and 5.50 to 6.55 dBm at
ff_hot, and it stays at least 1.8 dB above the mixer stage at every level. The macro's 5 MHz slope
at ss_cold (2.86) follows from the partial cancellation there. Its per-level IIP3 spans -0.48 to
-0.20 dBm.

Table 4 lists the per-level spread and the 20 MHz product, in dBm a tone.

| Corner | Mixer stage per level | Mixer stage from the 20 MHz product | 20 MHz against 5 MHz product, mixer stage (dB) | Macro per level | Macro from the 20 MHz product |
|---|---|---|---|---|---|
| tt | -2.68 to -2.48 | -2.51 | -0.48 | -2.16 to -1.83 | -1.71 |
| ss_cold | -1.83 to -1.77 | -1.78 | -0.39 | -0.48 to -0.20 | 0.60 |
| ss_hot | -2.36 to -2.24 | -2.31 | -0.36 | -1.93 to -1.85 | -1.81 |
| ff_cold | -2.77 to -2.61 | -2.69 | -0.23 | -2.59 to -2.44 | -2.13 |
| ff_hot | -3.35 to -3.20 | -3.32 | -0.20 | -3.26 to -3.22 | -3.22 |

In the mixer stage the 20 MHz product gives the same IIP3 as the 5 MHz one within 0.1 dB, so no
second-order product shows in the 5 MHz bin of the nominal circuit. In the macro the two
products differ by up to 0.9 dB, because the cancellation between the stages is not the same at
5.5 and 5.515 GHz.

## 4. Quad switch currents

Table 5 lists the least on-switch current of the macro at each level, device / port figure in
uA, with the gain run's baseline at -40 dBm.

| Corner | -40 dBm (one tone) | -35 | -33 | -31 | -29 | -27 | -25 |
|---|---|---|---|---|---|---|---|
| tt | 184 / 311 | 136 / 261 | 122 / 241 | 104 / 215 | 83 / 181 | 61 / 131 | 38 / 68 |
| ss_cold | 132 / 262 | - | - | - | 61 / 166 | 45 / 125 | 29 / 75 |
| ss_hot | 164 / 265 | - | - | - | 93 / 182 | 75 / 145 | 56 / 96 |
| ff_cold | 213 / 363 | - | - | - | 86 / 195 | 58 / 128 | 31 / 65 |
| ff_hot | 249 / 369 | - | - | - | 120 / 191 | 89 / 134 | 58 / 62 |

No on-switch current reaches zero inside the fit. The least is 28.8 uA at ss_cold at -25 dBm a
tone (the earlier run of the macro gave 22 uA there). The current falls by 16 to 31 uA per 2 dB
step at the top of the range. Extrapolated in a straight line, an on switch would reach zero
near -22 dBm a tone at tt, ss_cold and ff_cold, about 3 dB above the fit. The mixer stage gives
the same figures within 3.5 uA.
The port figure is larger because it adds the off switch's capacitive current, and it can't
tell the two switches of a port apart.

## 5. In-band case

Table 6 compares, at tt and -25 dBm a tone, the mixer stage's IIP3 from the 10/15 MHz method
with the in-band case (LO+2 and LO+3 MHz, IM3 at 1 MHz), both referred to RFIN. In band the IF
is flat, so its product is referred through the fundamental's gain.

| 10/15 MHz, 5 MHz gain (dBm) | 10/15 MHz, 10 MHz gain (dBm) | 2/3 MHz in band (dBm) | Method minus in band (dB) |
|---|---|---|---|
| -2.58 | -2.70 | -2.61 | +0.02 |

The 10/15 MHz method with the 5 MHz gain reads within 0.02 dB of the in-band case. Referred
through the 10 MHz gain it would read 0.12 dB low, the IF pole's share (56 to 68 MHz with the
10 kohm parallel 2 pF load).

## 6. Second-order products with mismatch

Table 7 lists the mixer stage's 5 and 20 MHz bins at tt and -25 dBm a tone, without mismatch
and for three fixed-seed mismatch samples (`--samples 3`).

| Mismatch sample | 5 MHz bin (uV) | 20 MHz bin (uV) | 5 MHz over 20 MHz (dB) | Change from none (dB) |
|---|---|---|---|---|
| none | 627.71 | 607.85 | +0.279 | 0 |
| 1 | 651.09 | 631.99 | +0.259 | -0.021 |
| 2 | 673.33 | 649.24 | +0.316 | +0.037 |
| 3 | 648.51 | 622.81 | +0.351 | +0.072 |

Both bins rise by 0.2 to 0.6 dB in the samples because mismatch moves the LNA's short-circuit
current, and with it the test current, by up to 2.3%. The 5 MHz bin moves against the 20 MHz
bin by at most 0.07 dB. A second-order product in phase with the IM3 would then be at most 0.8%
of it (42 dB below), and one in quadrature at most 13% (18 dB below), so f2-f1 does not change
the 5 MHz figure by more than 0.1 dB in these samples.

## 7. Run times

Table 8 lists the CPU time of each group of runs on this 8-core machine, two ngspice runs at a
time, one thread each.

| Group | Runs | CPU (s) | Per run (s) |
|---|---|---|---|
| gain, five corners | 5 | 658 | 132 |
| LNA, 100 ns settling, five corners | 18 | 1106 | 61 |
| mixer stage, five corners | 18 | 2219 | 105 to 151 |
| macro, five corners | 18 | 2203 | 106 to 159 |
| in band, tt | 1 | 428 | 428 |
| mismatch, tt | 3 | 358 | 119 |

`make two-tone` took 62 min of wall time and 112 CPU-minutes, with the first LNA runs (50 ns of
settling, 46 s each). With the LNA at 100 ns the groups above add up to 116 CPU-minutes. That is twice the
60 CPU-minute budget, because a conv-sized run took 2.3 min on this machine on that day (conv
itself 139 s at tt, against 59 s in the CI run recorded in docs/runtime.md). Counted in conv
runs, the whole target is 50 of them.
