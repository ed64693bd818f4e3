# ILO-RCN: 5.5 GHz receiver front-end macro on IHP SG13G2

ILO-RCN converts a 50-ohm RF input in the 5.5 GHz ISM band to a differential IF between 1 and
5 MHz, for a duty-cycled industrial wireless sensor radio. It sleeps between packets and is
receiving again within 2 us of enable. Its conversion gain comes from a resonator coupling
network (RCN): a critically coupled transformer balun between a low-current LNA and a PMOS
switching quad, whose current gain near critical coupling is flat in k at
0.5*sqrt(R_LNA/R_MIX). The circuit is hand-written SPICE on sg13_lv MOS, 1.14 to 1.26 V, -40 to
105 C, with no trim.

```
                      VDD                 VDD
                       |                   |
                       L1 primary         MT  PMOS tail (gate VBP, V/R-biased)
                       |      k            |
                       D    )||(    SA--L2a-CT-L2b--SB     CT: Cct to VSS
 RFIN--Lg--IN--Cdc--G--|                |             |
                    |  M1 (gate G)      +--M2 (LOP)-->IFP <--M4 (LON)--+
                   Cex |                +--M3 (LON)-->IFN <--M5 (LOP)--+
                    |  S                             |    |
                    +--+--Ls--VSS                   RL    RL   rppd to VSS
   bias: constant-gm core + start-up (VDDSU) -> IBN (LNA replica) and V/R tail line VBPR
   pwr:  PD clamps, fast-charge bypass of the rppd filters VBN->G and VBPR->VBP
   seq:  EN -> clock gate, 2-flop synchroniser, PD=0/FC=1 for (FCN+1)*2 clocks, READY 4 clocks later
```

## Results

Figures from the CI run of commit 746d3a8 on 2026-12-23 (`bash .ci/run` on a clean clone, which
ends in `signoff run signoff/ilorcn.toml`; table from build/signoff/ilorcn/spec/table.md and
values.csv), every block simulated as its **schematic** with estimated wire loads (nothing is
drawn or extracted yet), at the five corners of the specification (tt 1.2 V 27 C; ss_cold and
ss_hot 1.14 V at -40 and 105 C; ff_cold and ff_hot 1.26 V at -40 and 105 C). "Worst" is the
worst corner's figure. The run ended SIGNOFF OPEN: every row that failed stands in
signoff/pending. Rows below the sequencer's are the project's own.

| Row | What | Limit | tt | Worst (corner) | Unit | Status | From |
|---|---|---|---|---|---|---|---|
| function_tt | Whole macro: least voltage conversion gain at 1 and 5 MHz IF, -40 dBm RF, typical corner | at least 10 | 15.24 | 15.24 (tt) | dB | met | schematic |
| function | Whole macro: least voltage conversion gain at 1 and 5 MHz IF, -40 dBm RF, every corner | at least 10 | 15.24 | 13.56 (ss_hot) | dB | met | schematic |
| conversion_gain | Voltage conversion gain, differential IF over RF at the matched input, 5 MHz IF, -40 dBm | at least 10 | 15.24 | 13.55 (ss_hot) | dB | met | schematic |
| conversion_gain_stretch | Voltage conversion gain, stretch goal | at least 15 | 15.24 | 13.55 (ss_hot) | dB | missed (stretch) | schematic |
| s11 | Worst S11 from 5.4 to 5.6 GHz, LO held static | at most -8 | -19.2 | -12.88 (ff_hot) | dB | met | schematic |
| noise_figure | DSB noise figure at 5 MHz IF, estimated from .noise with the switches held in one state | at most 13 | 8.25 | 9.07 (ss_hot) | dB | met | schematic |
| noise_figure_stretch | DSB noise figure estimate, stretch goal | at most 10 | 8.25 | 9.07 (ss_hot) | dB | met (stretch) | schematic |
| iip3 | Two-tone IIP3 of the cascade, from the model with per-corner block parameters | at least -18 | - | - | dBm | open (signoff/pending) | - |
| active_current | Active supply current, LO running, LO drive excluded | at most 2 | 1.426 | 1.426 (tt) | mA | met | schematic |
| powerdown_current | Power-down supply current of the whole macro, sequencer as kit cells, CLK running, LO at its DC level | at most 2 | 0.2958 | 1.923 (ff_hot) | uA | met | schematic |
| wakeup | Enable to LNA current and IF common mode within 1% of final, LO at its DC level | at most 2 | 0.4343 | 0.7328 (ss_cold) | us | met | schematic |
| lna_stability | Least mu-factor of the LNA two-port from 100 MHz to 10 GHz | at least 1 | 1.282 | 1.282 (ff_hot) |  | met | schematic |
| bias_startup | Reference plus start-up branch current after supply ramps from zero and after PD release, over the core's operating point: worst case | at least 0.99, at most 1.01 | 1.001 | 1.002 (ff_cold) |  | met | schematic |
| if_offset_a | IF DC offset, LO static in state A: standard deviation over 30 fixed-seed samples | no limit | 2.972 | 2.972 (tt, sigma of 30 samples) | mV | measured (stretch) | schematic |
| if_offset_b | IF DC offset, LO static in state B: standard deviation over 30 fixed-seed samples | no limit | 1.927 | 1.927 (tt, sigma of 30 samples) | mV | measured (stretch) | schematic |
| model_agreement | Model against transistors: absolute difference in conversion gain | at most 1 | - | - | dB | open (signoff/pending) | - |
| seq_bench | Sequencer: failed checks of the self-checking bench around its model | at most 0 | 0 | 0 (tt) |  | met | logic simulation |
| seq_reset | Sequencer: outputs unknown after reset in Icarus | at most 0 | 0 | 0 (tt) |  | met | logic simulation |
| seq_setup_slack | Sequencer layout: worst setup slack over slow and fast corners | at least 0 | - | - | ns | open (signoff/pending) | - |
| seq_hold_slack | Sequencer layout: worst hold slack over slow and fast corners | at least 0 | - | - | ns | open (signoff/pending) | - |
| seq_route | Sequencer layout: violations after detailed routing | at most 0 | - | - |  | open (signoff/pending) | - |
| noise_figure_1mhz | DSB noise-figure estimate at the low end of the IF band (1 MHz), where switch flicker noise is largest: the specification's 13 dB holds over the whole 1 to 5 MHz IF | at most 13 | 10.89 | 12.06 (ss_cold) | dB | met | schematic |
| ready_after_wake | READY never rises before the LNA current and the IF common mode are within 1% of final and stay there (t_ready - t_wake) | at least 0 | 0.666 | 0.3675 (ss_cold) | us | met | schematic |
| ready_time | READY rises within 2 us of EN with the default FCN, EN rising just after a CLK edge (longest synchronisation): the chip that waits for READY is receiving in time | at most 2 | 1.1 | 1.1 (ss_cold) | us | met | schematic |
| if_common_mode | IF common mode (I_tail*RL/2) with the LO at its DC level, within +-20% of its 280 mV design value at every corner | at least 224, at most 336 | 271.5 | 250.9 (ss_cold) | mV | met | schematic |
| vr_loop_stability | Phase margin of the V/R tail loop in ilorcn_bias, the smaller of fast-charge off and on | at least 45 | 83.11 | 79.33 (ff_cold) | deg | met | schematic (the deck includes cells/ilorcn_bias.spice itself) |

The IIP3 row and the model's agreement come from the real-number model, and the sequencer's
slack and routing rows from its OpenROAD flow; none of those is built yet, so they stand in
`signoff/pending` with every other open item (the layouts, the model, the flow, two planted
faults still to come). `make two-tone` measures IIP3 on the transistors at the five corners,
-3.24 dBm at worst (ff_hot, docs/two-tone.md); the row itself waits for the model. Datasheet: docs/datasheet.md. Only **SIGNOFF PASS** is signed off: until then
the run ends SIGNOFF OPEN, with each open item listed.

## Using it

Two commands on a fresh machine of this kind (Debian with the IHP SG13G2 kit under $PDK_ROOT,
ngspice, Icarus Verilog, Yosys and `signoff` on the PATH):

    make function      # the main job: the whole analog macro downconverting at the typical corner
    make test          # measurement tests, the sequencer's Icarus bench, and the whole sign-off run

`.ci/run` installs what these use (Debian and Python packages) and runs `make test`.

The project needs the sign-off command `signoff` (installed on the machine, not part of this
repository). It judges the specification's rows, the locked limits (`signoff/ilorcn.limits.toml`,
an exact copy of the locked file) and the open items (`signoff/pending`). Its last line is the
verdict, and only SIGNOFF PASS is signed off.

Other targets: `make BENCH` runs one bench at the typical corner (function, conv, s11, nf, idd,
pd, wakeup, stab, startup, offset, vrloop, seq_sim); `make rcn-sweep` sweeps k of the coupling
network with the LO static (docs/rcn-sweep.md); `make fcn-sweep` steps the fast-charge count
(docs/fcn-sweep.md); `make lo-cm-sweep` steps the LO common mode (docs/lo-cm-sweep.md); `make
two-tone` runs the two-tone benches of the LNA, the mixer stage and the macro at the five
corners (docs/two-tone.md, about two CPU-hours); `make
seq` builds the sequencer for d_cosim and as kit cells; `make seq-test` runs its Icarus bench;
`make datasheet` draws docs/img/*.png from the last sign-off run and the k-sweep. Block
characterisation runs behind docs/blocks/: `signoff sim char/ilorcn_char.toml BENCH --corner NAME`.

Operating conditions that the rows assume: LO DC coupled, common mode 0.30 V (0.20 to 0.40 V
allowed, docs/lo-cm-sweep.md), each side +-0.3 V through 50 ohm; CLK 20 MHz; FCN held static
while EN is high, 6 to 15 allowed (READY no earlier than the wake-up at ss_cold,
docs/fcn-sweep.md), 7 in every bench.

## Blocks

One block a file under cells/, each size explained beside the device:

| Cell | Ports | Holds |
|---|---|---|
| ilorcn_lna | IN G S D IBN VBN VSS | M1, Cdc, Cex, drain tuning Cd, replica diode turning IBN into VBN |
| ilorcn_quad | SA SB LOP LON IFP IFN VDD | M2..M5 (bulk VDD) |
| ilorcn_mixio | CT IFP IFN VBP VDD VSS | tail MT, Cct, RL |
| ilorcn_bias | VDD VDDSU VSS PD PDB IBN VBPR | constant-gm core, start-up on VDDSU, IBN mirror, V/R tail generator and its loop |
| ilorcn_pwr | VDD VSS EN_PD EN_FC PD PDB VBN G VBPR VBP | inverters, gate feed and tail filter rppd with cap_cmim, fast-charge and power-down switches |
| ilorcn_coils | (subcircuits) | lumped Lg, Ls and the transformer, Q = 10 at 5.5 GHz |
| ilorcn_analog | VDD VSS RFIN LOP LON IFP IFN EN_PD EN_FC | the leaves and coils wired, wire loads between blocks |
| ilorcn | VDD VSS RFIN LOP LON IFP IFN EN CLK FCN0..3 READY | analog part, sequencer, kit buffers |

The ports are those of the plan. Two additions inside cells: ilorcn_lna holds the drain tuning
capacitor Cd of resonator 1, and ilorcn_bias is built of two subcircuits (reference and V/R
replica) so that its loop can be broken by benches/vrloop.sp. The sequencer (rtl/ilorcn_seq.sv)
appears as `.subckt ilorcn_seq` twice with the same ports: cells/ilorcn_seq_cosim.spice (the RTL
in Icarus through d_cosim, in the wake-up bench) and build/seq/ilorcn_seq.spice (its Yosys netlist
of kit cells, in the power-down bench). Design notes: docs/blocks/.

## Layout of the repository

cells/ (SPICE), rtl/ and tb/ (SystemVerilog), syn/ (Yosys), benches/ (ngspice decks, one figure
set each), meas/ (Python measurement code) with tests/ (tests/faults/ holds the planted bugs as patches that
the sign-off run applies to a copy; tests/cases/ holds inputs the project
wrote), signoff/ (configuration, locked limits, open items), char/ (block characterisation decks),
mk/ (Makefile fragments and the sweeps' table script), docs/ (datasheet, review table, failures,
run times, sweeps, design notes), doc/ (cases of the second design reading).
