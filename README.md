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

RESULTS_TABLE

## Using it

Two commands on a fresh machine of this kind (Debian with the IHP SG13G2 kit under $PDK_ROOT,
ngspice, Icarus Verilog, Yosys and `signoff` on the PATH):

    make function      # the main job: the whole analog macro downconverting at the typical corner
    make test          # measurement tests and the whole sign-off run

Both first make build/venv, a Python virtual environment with the packages of requirements.txt
(numpy, scipy, scikit-rf, matplotlib, pytest), so an externally managed system Python is never
installed into; the Makefile puts it first on the PATH for the benches' post scripts. `.ci/run`
installs the Debian packages that these use (make, patch, python3-venv) and runs `make test`.

The project needs the sign-off command `signoff` (installed on the machine, not part of this
repository). It judges the specification's rows, the locked limits (`signoff/ilorcn.limits.toml`,
an exact copy of the locked file) and the open items (`signoff/pending`). `make test` runs it on
every configuration in signoff/: the crossings (`signoff/ilorcn_cross.toml`, docs/crossings.md)
and then the specification (`signoff/ilorcn.toml`). Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands in signoff/pending.

Other targets: `make BENCH` runs one bench at the typical corner (function, conv, s11, nf, idd,
pd, wakeup, stab, startup, offset, vrloop, seq_sim); `make rcn-sweep` sweeps k of the coupling
network with the LO static (docs/rcn-sweep.md); `make fcn-sweep` steps the fast-charge count
(docs/fcn-sweep.md); `make lo-cm-sweep` steps the LO common mode (docs/lo-cm-sweep.md); `make
two-tone` runs the LNA, mixer and whole-macro two-tone decks at five corners (docs/two-tone.md,
about two CPU-hours);
`make seq` builds the sequencer for d_cosim and as kit cells; `make seq-test` runs its Icarus
bench on its own; `make datasheet` draws docs/img/*.png from the last sign-off run and the
k-sweep. Block characterisation runs behind docs/blocks/: `signoff sim char/ilorcn_char.toml
BENCH --corner NAME`.

Operating conditions that the rows assume: LO DC coupled, common mode 0.30 V (0.20 to 0.35 V allowed,
docs/lo-cm-sweep.md), each side +-0.3 V through 50 ohm; CLK 20 MHz; FCN held static while EN is
high, 6 to 15 allowed (READY no earlier than the wake-up at ss_cold, docs/fcn-sweep.md), 7 in
every bench.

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
| ilorcn_analog | VDD VSS RFIN LOP LON IFP IFN EN_PD EN_FC | the leaves and coils wired, wire loads between blocks (through ilorcn_analog_open) |
| ilorcn | VDD VSS RFIN LOP LON IFP IFN EN CLK FCN0..3 READY | analog part, sequencer, kit buffers (the wiring is ilorcn_open, whose port VDDD supplies the sequencer and its buffers) |

The ports are those of the plan. Three additions inside cells: ilorcn_lna holds the drain tuning
capacitor Cd of resonator 1; ilorcn_bias is built of two subcircuits (reference and V/R replica)
so that its loop can be broken by benches/vrloop.sp; and ilorcn_analog.spice holds the macro's
one wiring as ilorcn_analog_open, which also brings out the LNA drain D and the quad's IF ports
QIFP/QIFN, so that the nf and stab benches place their probes and ports on the very wiring of
ilorcn_analog (which joins QIFP/QIFN to IFP/IFN). The sequencer (rtl/ilorcn_seq.sv)
appears as `.subckt ilorcn_seq` twice with the same ports: cells/ilorcn_seq_cosim.spice (the RTL
in Icarus through d_cosim, in the wake-up bench) and build/seq/ilorcn_seq.spice (its Yosys netlist
of kit cells, in the power-down and active-current benches). Design notes: docs/blocks/.

## Layout of the repository

cells/ (SPICE), rtl/ and tb/ (SystemVerilog), syn/ (Yosys), benches/ (ngspice decks, one figure
set each, and idd.sh, which runs the two parts of the idd deck), meas/ (Python measurement code) with tests/ (tests/faults/ holds the planted bugs as patches that
the sign-off run applies to a copy; tests/cases/ holds inputs the project
wrote), signoff/ (configuration, locked limits, open items), char/ (block characterisation decks),
mk/ (Makefile fragments and the sweeps' table script), docs/ (datasheet, failures, run times,
sweeps, crossings, two-tone, design notes), doc/ (the design review table).
