# ILO-RCN datasheet (preliminary: schematic simulation)

5.5 GHz receiver front-end macro on IHP SG13G2 (sg13_lv MOS) for a duty-cycled sensor radio:
LNA, resonator coupling network (transformer balun), PMOS switching-quad mixer, constant-gm
bias with a V/R-biased tail, power-down and fast-charge switches, and a wake-up sequencer.
50-ohm RF input, differential IF of 1 to 5 MHz, no trim.

Every figure below comes from the CI run of commit 746d3a8 on 2026-12-23 (`signoff run
signoff/ilorcn.toml`, five corners) or from the recorded sweeps it names, all **schematic**
simulations with estimated wire loads and lumped Q = 10 coils. No block is drawn or extracted
yet, and no figure here comes from the model.

## Pins (`.subckt ilorcn`)
| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| RFIN | in | RF input, 50 ohm, matched at 5.4 to 5.6 GHz; DC blocked inside |
| LOP, LON | in | LO, DC coupled to the quad's gates |
| IFP, IFN | out | differential IF, DC coupled, common mode I_tail*RL/2 (~0.28 V) |
| EN | in | 1: receive; 0: power-down (asynchronous reset of the sequencer, clock stopped inside) |
| CLK | in | sequencer clock, 20 MHz |
| FCN0..FCN3 | in | fast-charge count, static while EN is high |
| READY | out | 1 once the front end is settled |

## Operating conditions
| Item | Value |
|---|---|
| Supply | 1.14 to 1.26 V |
| Temperature | -40 to 105 C |
| LO | 5.495 GHz in the benches; square, 20 ps edges, +-0.3 V a side through 50 ohm (1.2 V peak-to-peak differential); common mode 0.30 V, 0.20 to 0.40 V allowed (docs/lo-cm-sweep.md) |
| IF load | 10 kohm parallel 2 pF, differential |
| FCN | 6 to 15 allowed at every corner, 7 in every bench (docs/fcn-sweep.md) |

## Electrical characteristics (schematic; five corners)
| Parameter | Condition | tt | Worst (corner) | Limit |
|---|---|---|---|---|
| Conversion gain | 5 MHz IF, -40 dBm, voltage at the matched input to differential IF | 15.24 dB | 13.55 dB (ss_hot) | >= 10 dB |
| Gain, whole macro, least of 1 and 5 MHz IF | two tones, 1 us coherent window | 15.24 dB | 13.56 dB (ss_hot) | >= 10 dB |
| S11, 5.4 to 5.6 GHz | LO static | -19.2 dB | -12.9 dB (ff_hot) | <= -8 dB |
| DSB NF, 5 MHz IF | .noise estimate, switches in one state | 8.25 dB | 9.07 dB (ss_hot) | <= 13 dB |
| DSB NF, 1 MHz IF | same | 10.89 dB | 12.06 dB (ss_cold) | <= 13 dB |
| Two-tone IIP3 | model | not characterised yet | | >= -18 dBm |
| Active supply current | LO running, LO drive excluded | 1.426 mA | (tt only) | <= 2.0 mA |
| Power-down current | EN low, CLK running or stopped, LO at its DC level | 0.296 uA | 1.923 uA (ff_hot) | <= 2 uA |
| Wake-up time | EN to LNA current and IF common mode within 1% of final | 0.434 us | 0.733 us (ss_cold) | <= 2 us |
| READY after EN | FCN = 7, EN 1 ns after a CLK edge | 1.100 us | 1.100 us | <= 2 us |
| READY after wake-up | t_ready - t_wake | 0.666 us | 0.368 us (ss_cold) | >= 0 |
| IF common mode | LO at its DC level | 271.5 mV | 250.9 to 290.0 mV | 224 to 336 mV |
| IF DC offset, 1 sigma | 30 mismatch samples, tt, LO static state A / B | 2.97 / 1.93 mV | | none |
| LNA mu-factor, 0.1 to 10 GHz | | 1.282 | 1.282 (ff_hot) | >= 1 |
| Bias start-up ratio | supply ramps 1 us and 100 us, PD release | 1.0011 | 1.0017 (ff_cold) | 0.99 to 1.01 |
| V/R tail loop phase margin | fast-charge off and on | 83.1 deg | 79.3 deg (ff_cold) | >= 45 deg |

## Wake-up sequence
EN rises; after the 2-flop synchroniser (1 to 2 clocks) PD falls and FC rises together, FC
holds for (FCN+1)*2 clocks, READY rises 4 clocks after FC falls: t_ready = 0.40 + 0.10*FCN us
at 20 MHz. EN low resets the sequencer at once (PD = 1, FC = 0, READY = 0) and stops its clock.

![Wake-up](img/wakeup.png)

Wake-up at the five corners, FCN = 7 (`signoff run`, wakeup bench): LNA current and IF common
mode over their final values. The first 0.1 us is the bench's entry into power-down from its
operating point; EN rises at 0.101 us.

## Input match

![S11](img/s11.png)

S11 at RFIN with the LO static, 5 to 6 GHz, five corners (`signoff run`, s11 bench).

## Resonator coupling network

![RCN](img/rcn.png)

Current gain from the LNA's drain into the quad against the transformer's coupling k, tt, LO
static (`make rcn-sweep`, docs/rcn-sweep.md). Near critical coupling it is flat in k at
0.5*sqrt(R_LNA/R_MIX) = 0.99; the design uses k = 0.5 (0.95).

Plots drawn by `make datasheet` (meas/plot_datasheet.py) from the CI run's folder and
`make rcn-sweep`.

## Not yet characterised
IIP3 as a row (the real-number model; `make two-tone` gives -3.24 dBm at worst on the
transistors, docs/two-tone.md), the model's agreement, the layouts of the
LNA, the quad and the bias and their extracted figures, and the sequencer's place-and-route
timing. They stand in signoff/pending.
