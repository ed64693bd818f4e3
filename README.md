# ILO-RCN: 5.5 GHz receiver front-end macro on IHP SG13G2

ILO-RCN converts a 50-ohm RF input in the 5.5 GHz ISM band to a differential IF between 1 and
5 MHz, for a duty-cycled industrial wireless sensor radio. It sleeps between packets and is
receiving again within 2 us of enable. Its conversion gain comes from a resonator coupling
network (RCN): a critically coupled transformer balun between a low-current LNA and a PMOS
switching quad, whose current gain near critical coupling is flat in k at
0.5*sqrt(R_LNA/R_MIX) (the resonator coupling technique of the paper on a low-power,
low-voltage 5.5-GHz receiver front-end, sections II.C and II.D). The circuit is hand-written
SPICE on sg13_lv MOS, 1.14 to 1.26 V, -40 to 105 C, with no trim.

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

Table 1 gives the figures of the CI run of commit 01ea7bb on 2026-12-25 (`bash .ci/run` on a
clean clone with an empty HOME, which ends in `signoff run signoff/ilorcn.toml`) at the five
corners of the specification (tt 1.2 V 27 C, ss_cold and ss_hot 1.14 V at -40 and 105 C, ff_cold
and ff_hot 1.26 V at -40 and 105 C). It is written from that run's spec/values.csv by
`meas/datasheet.py --table`, as the datasheet's Table 3. "Extracted core" means that the drawn
analog core (every block but the coils, with the wiring between the blocks; doc/layout.md) is
simulated as its extracted layout, capacitance only, with each MOS's fingers merged into one
multi-finger instance, the form of the kit's PCell (doc/layout.md, section 3), with the coils
lumped and the sequencer's kit cells as their netlists; signoff's own table labels these rows
"on the schematic" because the kit's tie cells in the benches are schematics. "Model" means the
real-number model (model/ilorcn_model.sv) with parameters from block runs on the extracted core
at the same corner (doc/blocks/model.md). Rows marked stretch are printed and gate nothing.

| Parameter | tt | Worst (corner) | Limit | From |
|---|---|---|---|---|
| Voltage conversion gain, differential IF over RF at the matched input, 5 MHz IF, -40 dBm | 17.057 | 15.787 (ff_hot) | >= 10 dB | extracted core |
| Whole macro: least voltage conversion gain at 1 and 5 MHz IF, -40 dBm RF, every corner | 17.064 | 15.776 (ff_hot) | >= 10 dB | extracted core |
| Worst S11 from 5.4 to 5.6 GHz, LO held static | -17.772 | -11.531 (ff_hot) | <= -8 dB | extracted core |
| DSB noise figure at 5 MHz IF, estimated from .noise with the switches held in one state | 8.9065 | 9.9351 (ss_hot) | <= 13 dB | extracted core |
| DSB noise figure at 1 MHz IF, the low end of the IF band, estimated from .noise with the switches held in one state | 11.367 | 12.239 (ss_hot) | <= 13 dB | extracted core |
| Linear input I_tail/(2*X_ch): peak RF voltage at the matched input at which the switch channels' RF current reaches half the tail current | 40.049 | 38.647 (ss_cold) | >= 35 mV (stretch) | extracted core |
| Two-tone IIP3 of the cascade, from the model with per-corner block parameters | -7.2807 | -7.9119 (ff_cold) | >= -18 dBm | model |
| Model against transistors: absolute difference in conversion gain | 0.0053 | 0.0191 (ss_hot) | <= 1 dB | model and extracted core |
| Active supply current, LO running, LO drive excluded | 1.7336 | 1.7336 | <= 2 mA | extracted core |
| Active supply current at every corner, LO running, LO drive excluded | 1.7336 | 2.2587 (ff_hot, missed) | <= 2 mA (stretch) | extracted core |
| Power-down supply current of the whole macro, sequencer as kit cells, CLK running, LO at its DC level | 0.012414 | 1.2625 (ff_hot) | <= 2 uA | extracted core, sequencer as kit cells |
| Enable to LNA current and IF common mode within 1% of final, LO at its DC level | 0.44065 | 0.69146 (ss_cold) | <= 2 us | extracted core |
| Enable to READY with the default FCN, EN rising just after a CLK falling edge (the longest synchronisation in the RTL) | 1.0753 | 1.0754 (ss_hot) | <= 2 us | extracted core, sequencer RTL |
| READY never rises before the LNA current and the IF common mode are within 1% of final and stay there (t_ready - t_wake) | 0.63469 | 0.3839 (ss_cold) | >= 0 us | extracted core, sequencer RTL |
| Least mu-factor of the LNA two-port from 100 MHz to 10 GHz | 1.2141 | 1.1896 (ss_hot) | >= 1 | extracted core |
| Phase margin of the tail's V/R feedback loop, the smaller of fast-charge off and on | 88.077 | 85.153 (ff_cold) | >= 45 deg | extracted core |
| Bias cell's own supply current (start-up branch excluded) after supply ramps from zero and after PD release, over its operating point: the ratio farthest from 1 | 1 | 1 (tt) | 0.99 to 1.01 | extracted core |
| Start-up branch current from VDDSU once started, after supply ramps and PD release; the limit is under 0.5% of the least current of the reference with its V/R replica (117 uA at ss_cold: 50 uA in ilorcn_bias_ref, 67 uA in MR) | 143.38 | 238.03 (ff_cold) | <= 500 nA | extracted core |
| IF common mode (I_tail*RL/2) with the LO at its DC level, within +-20% of its 280 mV design value at every corner | 269.8 | 250.07 (ss_cold) | 224 to 336 mV | extracted core |
| IF DC offset, LO static in state A: standard deviation over 30 fixed-seed samples | - | 2.7059 | reported | extracted core, 30 mismatch samples |
| IF DC offset, LO static in state B: standard deviation over 30 fixed-seed samples | - | 1.9066 | reported | extracted core, 30 mismatch samples |
| Sequencer: failed checks of the self-checking bench around its model | 0 | 0 | <= 0 | RTL (Icarus) |
| Sequencer: outputs unknown after reset in Icarus | 0 | 0 | <= 0 | RTL (Icarus) |
| Sequencer layout: worst setup slack over slow and fast corners | 37.205 | 37.205 | >= 0 ns | routed layout (OpenROAD) |
| Sequencer layout: worst hold slack over slow and fast corners | 0.083 | 0.083 | >= 0 ns | routed layout (OpenROAD) |
| Sequencer layout: violations after detailed routing | 0 | 0 | <= 0 | routed layout (OpenROAD) |

The run ended SIGNOFF PASS with nothing in signoff/pending. The drawn cells' own configurations
(signoff/ilorcn_lna.toml, ilorcn_quad.toml, ilorcn_mixio.toml, ilorcn_bias.toml,
ilorcn_pwr.toml) and the crossings (signoff/ilorcn_cross.toml, doc/crossings.md) ended SIGNOFF
PASS in the same run, the crossings with the 1 MHz NF held to 13 dB at every crossing (11.75 dB
at worst). All four planted faults of signoff/ilorcn.toml were caught, each by the row of its
cause: lna_replica_width_zero by iip3, seq_sync_stage_skipped by seq_bench,
startup_injector_to_vss by bias_startup and startup_shutoff_gate_to_vss by bias_startup_branch;
the LNA's configuration caught its layout fault lna_feeds_stacked. The mismatch rows on the
extracted core hold: the tail current 1.012 to 1.073 mA (tail_current_mc), the IF common mode
259.8 to 276.6 mV (if_common_mode_mc) and the LNA current 0.450 to 0.628 mA (lna_current_mc)
over 30 fixed-seed samples. The whole macro's transistor two-tone on the extracted core (`make
two-tone`, doc/two-tone.md) gives IIP3 from -5.37 to -7.38 dBm (ff_cold), fitted only over levels
where no on-switch current falls under 50 uA and the IM3 slope stays within 3 +- 0.3; the mixer
stage sets it at every corner, as the model's cascade does. CI on the clean clone exited 0 in
16 min 49 s (92.0 CPU-minutes). The datasheet is doc/datasheet.md.
Only **SIGNOFF PASS** is signed off: until then the run ends SIGNOFF OPEN, with each open item
listed.

## Using it

Two commands on a fresh machine of this kind (Debian with the IHP SG13G2 kit under $PDK_ROOT,
ngspice, Icarus Verilog, Yosys, OpenROAD with its flow scripts under $FLOW_HOME, KLayout, Magic, Netgen and `signoff` on the PATH):

    make function      # the main job: the whole analog macro downconverting at the typical corner
    make test          # measurement tests and the whole sign-off run

Both first make build/venv, a Python virtual environment with the packages of requirements.txt
(numpy, scipy, scikit-rf, matplotlib, pytest), so an externally managed system Python is never
installed into; the Makefile puts it first on the PATH for the benches' post scripts. `.ci/run`
installs the Debian packages that these use (make, patch, python3-venv) and runs `make test`.

The project needs the sign-off command `signoff` (installed on the machine, not part of this
repository). It judges the specification's rows, the locked limits (`signoff/ilorcn.limits.toml`,
an exact copy of the locked file) and the open items (`signoff/pending`). `make test` runs it on
every configuration in signoff/: the crossings (`signoff/ilorcn_cross.toml`, doc/crossings.md)
and then the specification (`signoff/ilorcn.toml`). Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands in signoff/pending.
Before it, `make test` runs `make lu-check`, the kit's latch-up rule LU.b on every part of each
NMOS active of the drawn cells and the core (layout/lu_check.py), which the kit's DRC deck checks
only per active (doc/layout.md, section 2).

Other targets: `make BENCH` runs one bench at the typical corner (function, conv, s11, nf, idd,
pd, wakeup, stab, startup, offset, vrloop, seq_sim); `make rcn-sweep` sweeps k of the coupling
network with the LO static (part of `make test`) and `make rcn-record` writes doc/rcn-sweep.md;
`make fcn-sweep` steps the fast-charge count (doc/fcn-sweep.md); `make lo-cm-sweep` steps the LO
common mode (doc/lo-cm-sweep.md); `make two-tone-macro` runs the whole macro's two-tone on the
extracted core at five corners and judges its fit window (about 22 CPU-minutes), `make two-tone`
adds the LNA and mixer-stage runs (97 CPU-minutes in all, 26 minutes with TWOTONE_JOBS=6, run of
commit 01ea7bb in doc/two-tone.md), and `make two-tone-doc` writes
doc/two-tone.md; `make gate-injection` compares a switch's gate injection with the LO static and
running (doc/blocks/mixer.md); `make vss-return` runs s11 and conv with 50 and 100 pH between the
macro's VSS and ground (doc/layout.md, section 5); `make seq` builds the sequencer for
d_cosim and as kit cells and `make seq-test` runs its Icarus bench; `make seq-flow` takes it
through the kit's stock OpenROAD flow into build/seq_flow and times the routed layout at the slow
and fast corners (the bench seq_flow, doc/blocks/seq.md); `make model` builds the real-number
model's run and `make model-test` runs its self-checking bench (doc/blocks/model.md); `make
datasheet` writes doc/datasheet.md and its plots from the last sign-off run (meas/datasheet.py).
Block characterisation runs behind doc/blocks/: `signoff sim char/ilorcn_char.toml BENCH --corner
NAME`.

Operating conditions that the rows assume: LO DC coupled, common mode 0.30 V (0.20 to 0.40 V allowed,
doc/lo-cm-sweep.md), each side +-0.3 V through 50 ohm; CLK 20 MHz; FCN held static while EN is
high, 6 to 15 allowed (READY no earlier than the wake-up at ss_cold, doc/fcn-sweep.md), 7 in
every bench.

## Blocks

One block a file under cells/, each size explained beside the device:

| Cell | Ports | Holds |
|---|---|---|
| ilorcn_lna | IN G S D IBN VBN VSS | M1, Cdc, Cex, drain tuning Cd, replica diode turning IBN into VBN |
| ilorcn_quad | SA SB LOP LON IFP IFN VDD VSS | M2..M5 (bulk VDD) in a substrate-tie ring (VSS) |
| ilorcn_mixio | CT IFP IFN VBP GR X VDD VSS | the tail MT with its V/R reference unit MR (gate GR, drain X) in one PMOS array, Cct, RL and the R_R string in one rppd row |
| ilorcn_bias_ref | VDD VDDSU VSS PD PDB IBN VBPR X | constant-gm core, start-up on VDDSU, IBN mirror, VREF, the V/R error amplifier (input X, output VBPR) |
| ilorcn_pwr | VDD VSS EN_PD EN_FC PD PDB VBN G VBPR VBP | inverters, gate feed and tail filter rppd with cap_cmim, fast-charge and power-down switches |
| ilorcn_core | VDD VDDB VDDSU VSS RFIN IN S D SA CT SB LOP LON QIFP QIFN IFP IFN GR VBPR EN_PD EN_FC | the five drawn cells placed and wired (layout/ilorcn_core.py), every block but the coils |
| ilorcn_coils | (subcircuits) | lumped Lg, Ls and the transformer, Q = 10 at 5.5 GHz |
| ilorcn_analog | VDD VSS RFIN LOP LON IFP IFN EN_PD EN_FC | the core and the coils (through ilorcn_analog_open) |
| ilorcn | VDD VSS RFIN LOP LON IFP IFN EN CLK FCN0..3 READY | analog part, sequencer, kit buffers (the wiring is ilorcn_open, whose port VDDD supplies the sequencer and its buffers) |

The ports are those of the plan, with the tail's matched set cut into one cell: MR and R_R sit
in ilorcn_mixio beside the MT and RL units they are matched to, and the amplifier stays in the
bias reference. ilorcn_lna holds the drain tuning capacitor Cd of resonator 1. The drawn core
brings out three pin pairs that ilorcn_analog joins: QIFP/QIFN (the quad's drains) with IFP/IFN
(the loads), so that the nf bench meters the switch channels' RF current, GR (MR's gate) with
VBPR, so that benches/vrloop.sp breaks the V/R loop on the extracted core, and VDDB (the bias
reference's supply) and VDDSU (its start-up branch) with VDD, so that the start-up bench meters
them. ilorcn_analog_open also brings out the LNA drain D for the probes of the stab bench. The sequencer (rtl/ilorcn_seq.sv)
appears as `.subckt ilorcn_seq` twice with the same ports: cells/ilorcn_seq_cosim.spice (the RTL
in Icarus through d_cosim, in the wake-up bench) and build/seq/ilorcn_seq.spice (its Yosys netlist
of kit cells, in the power-down and active-current benches). Design notes: doc/blocks/.

## Layout of the repository

cells/ holds the SPICE cells, layout/ the KLayout scripts of the drawn cells and of the assembled
core with their pictures and the finger merge of their extractions, rtl/ and tb/ the SystemVerilog, syn/ the Yosys script,
flow/ the sequencer's OpenROAD flow settings, constraints and timing script, and model/ the
real-number model and its run. benches/ holds the ngspice decks (one figure set each) and the
command benches' scripts (idd.sh, model.sh), meas/ the Python measurement code and the datasheet
generator, and tests/ their tests, with the planted bugs as patches in tests/faults/ and the
inputs the project wrote in tests/cases/. signoff/ holds the configurations, the locked limits
and the open items (signoff/parts/ the corners, the drawn cells and the extraction set-up that
the configurations include), char/ the block characterisation decks, mk/ the Makefile fragments,
and doc/ the datasheet, the block notes, the failures record, the run times, the sweeps, the
crossings, the two-tone record and the design review table.
