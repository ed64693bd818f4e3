# ILO-RCN datasheet (preliminary)

ILO-RCN is a 5.5 GHz receiver front-end macro on IHP SG13G2 (sg13_lv MOS) for a duty-cycled
sensor radio. It holds an inductively degenerated LNA, a resonator coupling network (a
critically coupled transformer balun), a PMOS switching-quad mixer, a constant-gm bias with a
V/R-biased tail, power-down and fast-charge switches and a wake-up sequencer. The RF input is
50 ohm, the IF differential from 1 to 5 MHz, and nothing is trimmed.

The LNA, quad and bias are now drawn and extracted; the README's Table 1 gives every row on the
extracted core from the CI run of commit 69caebc (conversion gain 12.87 dB and S11 -10.60 dB at
ff_hot, the worst corners) and doc/layout.md the layout. The tables below are still those of the
schematic run and are regenerated from the next sign-off run. Every figure below comes from the
CI run of commit c3a1edc on 2026-12-23 (`bash .ci/run` on a
clean clone, which ends in `signoff run signoff/ilorcn.toml`, five corners) or from the recorded
runs that it names. All are **schematic** simulations with estimated wire loads and lumped
Q = 10 coils. No block is drawn or extracted yet, so the conversion gain and S11, which the
specification holds on extracted transistors, are met on the schematic and open on the extracted
core. No figure here comes from the model.

## 1. Pins

Table 1 lists the pins of `.subckt ilorcn`.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| RFIN | in | RF input, 50 ohm, matched at 5.4 to 5.6 GHz; DC blocked inside |
| LOP, LON | in | LO, DC coupled to the quad's gates |
| IFP, IFN | out | differential IF, DC coupled, common mode I_tail*RL/2 (about 0.27 V) |
| EN | in | 1: receive; 0: power-down (asynchronous reset of the sequencer, clock stopped at its input) |
| CLK | in | sequencer clock, 20 MHz |
| FCN0..FCN3 | in | fast-charge count, static while EN is high |
| READY | out | 1 once the front end is settled |

## 2. Operating conditions

Table 2 gives the conditions under which the figures hold.

| Item | Value |
|---|---|
| Supply | 1.14 to 1.26 V |
| Temperature | -40 to 105 C |
| LO | 5.495 GHz in the benches; square, 20 ps edges, +-0.3 V a side through 50 ohm (1.2 V peak-to-peak differential); common mode 0.30 V, 0.20 to 0.35 V allowed (doc/lo-cm-sweep.md) |
| IF load | 10 kohm parallel 2 pF, differential |
| FCN | 6 to 15 allowed at every corner, 7 in every bench (doc/fcn-sweep.md) |

## 3. Electrical characteristics

Table 3 lists the figures over the five corners of the specification (tt 1.2 V 27 C; ss_cold and
ss_hot 1.14 V at -40 and 105 C; ff_cold and ff_hot 1.26 V at -40 and 105 C).

| Parameter | Condition | tt | Worst (corner) | Limit |
|---|---|---|---|---|
| Conversion gain | 5 MHz IF, -40 dBm, voltage at the matched input to differential IF | 14.72 dB | 13.48 dB (ff_hot) | >= 10 dB (stretch 15 dB) |
| Gain, whole macro, least of 1 and 5 MHz IF | two tones, 1 us coherent window | 14.73 dB | 13.49 dB (ff_hot) | >= 10 dB |
| S11, 5.4 to 5.6 GHz | LO static | -18.19 dB | -11.51 dB (ff_hot) | <= -8 dB |
| DSB NF, 5 MHz IF | .noise estimate, switches in one state, weighted by the channel current | 9.81 dB | 10.92 dB (ss_hot) | <= 13 dB (stretch 10 dB) |
| DSB NF, 1 MHz IF | same | 12.56 dB | 13.53 dB (ss_hot), missed | <= 13 dB (project row) |
| Two-tone IIP3, whole macro | tones at LO+10 and LO+15 MHz, transistors (`make two-tone`) | -5.19 dBm | -5.45 dBm (ff_cold) | >= -18 dBm (row from the model, not built) |
| Active supply current | LO running, LO drive excluded, sequencer as kit cells with CLK running | 1.921 mA | (tt only) | <= 2.0 mA |
| Power-down current | EN low, CLK running or stopped, LO at its DC level | 0.0125 uA | 1.264 uA (ff_hot) | <= 2 uA |
| Wake-up time | EN to LNA current and IF common mode within 1% of final | 0.433 us | 0.661 us (ss_cold) | <= 2 us |
| READY after EN | FCN = 7, EN just after a CLK falling edge | 1.075 us | 1.075 us | <= 2 us |
| READY after wake-up | t_ready - t_wake | 0.642 us | 0.415 us (ss_cold) | >= 0 |
| IF common mode | LO at its DC level | 268.3 mV | 248.5 to 286.0 mV | 224 to 336 mV |
| IF DC offset, 1 sigma | 30 mismatch samples, tt, LO static state A / B | 2.55 / 1.89 mV | | none |
| LNA mu-factor, 0.1 to 10 GHz | | 1.314 | 1.274 (ss_hot) | >= 1 |
| Bias start-up, the core's own current over its operating point | supply ramps 1 us and 100 us, PD release | 1.0000 | 0.99999 (ff_hot) | 0.99 to 1.01 |
| V/R tail loop phase margin | fast-charge off and on | 88.6 deg | 85.2 deg (ff_cold) | >= 45 deg |

The NF figures are estimates from .noise with the switches held in one state; ngspice has no
periodic noise analysis. The gain that the NF estimate implies lies -0.02 to +0.96 dB from the
transient conversion gain (+0.49 dB at tt, +0.96 dB at ss_hot). The 1 MHz NF misses its 13 dB row at ss_cold and
ss_hot after three recorded attempts (doc/failures.md) and stands in signoff/pending.

## 4. Wake-up sequence

EN rises; after the 2-flop synchroniser PD falls and FC rises together, FC holds for (FCN+1)*2
clocks, and READY rises 4 clocks after FC falls: t_ready = 0.375 + 0.10*FCN us at 20 MHz with EN
just after a CLK falling edge. EN low resets the sequencer at once (PD = 1, FC = 0, READY = 0) and
stops its clock at a kit AND gate.

![Wake-up](img/wakeup.png)

Figure 1 shows the wake-up at the five corners, FCN = 7, from the CI run's wakeup bench
(schematic): LNA current and IF common mode over their final values. The first 0.126 us is the
bench's entry into power-down from its operating point.

## 5. Input match

![S11](img/s11.png)

Figure 2 shows S11 at RFIN with the LO static, 5 to 6 GHz, at the five corners, from the CI
run's s11 bench (schematic).

## 6. Resonator coupling network

![RCN](img/rcn.png)

Figure 3 shows the current gain from the LNA's drain into the quad against the transformer's
coupling k, tt, LO static (`make rcn-sweep`, doc/rcn-sweep.md, schematic). Near critical
coupling it is flat in k; it peaks at 1.645 near k = 0.6 and the design uses k = 0.5 (1.572).

The plots are drawn by `make datasheet` (meas/plot_datasheet.py) from the CI run's folder and
`make rcn-sweep`.

## 7. Not yet characterised

The IIP3 row (from the real-number model), the model's agreement, the layouts of the LNA, the
quad and the bias with their extracted figures, and the sequencer's place-and-route timing are
not built yet. They stand in signoff/pending.
