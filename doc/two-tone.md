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

The figures are from schematic simulation of the circuit of this revision (quad 192u/0.3u, L1
2.0 nH, L2 1.55 nH, tail 1.3 mA). The command is `make two-tone TWOTONE_JOBS=7` (mk/twotone.mk),
run on 2026-12-23; the tables below are from build/twotone/two_tone.txt, which the target
prints.

## 3. Results

Table 2 lists the intercepts at the five corners, in dBm a tone at RFIN, and the least
on-switch current (device figure, section 1.4) at -25 dBm a tone.

| Corner | LNA | Mixer stage, referred to RFIN | Cascade computed | Macro measured | Set by | Slopes outside 0.1 | Least on-switch current at -25 dBm, macro / mixer stage (uA) |
|---|---|---|---|---|---|---|---|
| tt | 13.45 | -4.74 | -4.81 | -5.19 | mixer stage (99%) | LNA, macro | 393 / 399 |
| ss_cold | 2.37 | -3.71 | -4.66 | -4.38 | mixer stage (80%) | LNA | 346 / 356 |
| ss_hot | 7.89 | -2.85 | -3.21 | -2.92 | mixer stage (92%) | LNA | 347 / 356 |
| ff_cold | 3.61 | -5.05 | -5.61 | -5.45 | mixer stage (88%) | LNA | 502 / 505 |
| ff_hot | 9.41 | -4.59 | -4.76 | -4.61 | mixer stage (96%) | LNA | 496 / 504 |

The mixer stage sets the cascade at every corner, with 80% (ss_cold) to 99% (tt) of 1/IIP3. The
macro measures within 0.4 dB of the cascade computed at every corner. The worst macro figure is
-5.45 dBm (ff_cold), 12.6 dB above the -18 dBm row, against -3.24 dBm at worst on the first cut,
whose channel current was 1.6x smaller. The mixer stage's slopes hold at every corner. The LNA's products do not grow as a pure
third power (slopes 1.2 to 3.3): they are small, and at tt its 5.47 GHz product sits near a null
(per-level IIP3 10.5 to 20.6 dBm), so higher orders show; it stays at least 5.7 dB above the mixer
stage at every corner and level. The macro's 5 MHz slope at tt is 2.80 (per level -5.85 to
-4.79 dBm), where the LNA's share of the product changes sign between levels.

Table 3 lists the IIP3 from the 20 MHz product beside the 5 MHz one.

| Corner | Mixer stage, 5 MHz / 20 MHz (dBm) | 20 MHz against 5 MHz product, mixer stage (dB) | Macro, 5 MHz / 20 MHz (dBm) |
|---|---|---|---|
| tt | -4.74 / -4.53 | -0.56 | -5.19 / -4.72 |
| ss_cold | -3.71 / -3.53 | -0.57 | -4.38 / -3.93 |
| ss_hot | -2.85 / -2.68 | -0.59 | -2.92 / -2.60 |
| ff_cold | -5.05 / -4.88 | -0.43 | -5.45 / -5.12 |
| ff_hot | -4.59 / -4.48 | -0.33 | -4.61 / -4.53 |

In the mixer stage the two products give IIP3 within 0.2 dB of each other, so no second-order
product shows in the 5 MHz bin of the nominal circuit (section 6 adds mismatch). In the macro
they differ by up to 0.5 dB, because the LNA's products add differently at 5.5 and 5.515 GHz.

## 4. Quad switch currents

No on-switch current reaches zero inside the fit at any corner. Table 4 gives the device figure
at -40 dBm (one tone, the gain run) and at -25 dBm a tone (the macro), in uA.

| Corner | -40 dBm, one tone | -25 dBm a tone | Taken by the RF |
|---|---|---|---|
| tt | 758 | 393 | 365 |
| ss_cold | 640 | 346 | 294 |
| ss_hot | 627 | 347 | 280 |
| ff_cold | 920 | 502 | 418 |
| ff_hot | 890 | 496 | 394 |

At -25 dBm a tone about half of the on-switch current is left, against 7% to 15% on the first cut
(29 to 58 uA). Note that the device figure at -40 dBm exceeds I_tail/2 (637 uA at tt with the LO
static): inside the on window the channel also carries the charge that the quad's source and
drain nodes take as the LO moves, which the static state does not show; this was not run down
further. The port figure (0 V probes in QIFP and QIFN) adds the off switch's capacitive current,
which with the 192u/0.3u switches can exceed the on switch's, so it reads negative at the slow
corners and says nothing about cut-off there.

## 5. In-band case

Table 5 compares, at tt and -25 dBm a tone, the mixer stage's IIP3 from the 10/15 MHz method
with the in-band case (LO+2 and LO+3 MHz, IM3 at 1 MHz), both referred to RFIN. In band the IF
is flat, so its product is referred through the fundamental's gain.

| 10/15 MHz, 5 MHz gain (dBm) | 10/15 MHz, 10 MHz gain (dBm) | 2/3 MHz in band (dBm) | Method minus in band (dB) |
|---|---|---|---|
| -4.76 | -4.82 | -4.49 | -0.27 |

The 10/15 MHz method with the 5 MHz gain reads 0.27 dB below the in-band case, so it errs on the
safe side; the IF pole (85 to 102 MHz with the 10 kohm parallel 2 pF load) moves it by 0.06 dB.

## 6. Second-order products with mismatch

Table 6 lists the mixer stage's 5 and 20 MHz bins at tt and -25 dBm a tone, without mismatch
and for three fixed-seed mismatch samples (`--samples 3`).

| Mismatch sample | 5 MHz bin (uV) | 20 MHz bin (uV) | 5 MHz over 20 MHz (dB) | Change from none (dB) |
|---|---|---|---|---|
| none | 892.46 | 851.04 | +0.413 | 0 |
| 1 | 955.48 | 915.53 | +0.371 | -0.042 |
| 2 | 953.87 | 911.88 | +0.391 | -0.022 |
| 3 | 880.60 | 832.32 | +0.490 | +0.077 |

Both bins move together in the samples because mismatch moves the LNA's short-circuit current,
and with it the test current. The 5 MHz bin moves against the 20 MHz bin by at most 0.08 dB. A
second-order product in phase with the IM3 would then be at most 0.9% of it (41 dB below), and
one in quadrature at most 13% (18 dB below), so f2-f1 does not change the 5 MHz figure by more
than 0.1 dB in these samples.

## 7. Run times

Table 7 lists the CPU time of each group of runs on this 8-core machine, seven ngspice runs at
a time, one thread each.

| Group | Runs | CPU (s) |
|---|---|---|
| gain, five corners | 5 | 565 |
| LNA, five corners | 18 | 1144 |
| mixer stage, five corners | 18 | 2003 |
| macro, five corners | 18 | 1984 |
| in band, tt | 1 | 378 |
| mismatch, tt | 3 | 365 |

`make two-tone` took 26 min of wall time and 107 CPU-minutes (about 50 conv-sized runs); it is a
recorded run, not part of CI.
