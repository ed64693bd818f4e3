# ilorcn_seq: wake-up sequencer

`rtl/ilorcn_seq.sv` holds module `ilorcn_seq` with parameters FC_STEP = 2 and SETTLE = 4. Its
clock passes through a kit AND gate (`sg13g2_and2_1`, GCLK = CLK and EN) to nine flops: two
synchroniser flops, the FC and READY flops and a 5-bit counter. When EN rises, PD falls and FC rises
together on the second gated edge; FC stays high for (FCN+1)*FC_STEP clocks, and READY rises SETTLE
clocks after FC falls. The counter counts the fast-charge clocks, restarts from zero when FC falls
and then counts the settle clocks. EN low resets every flop asynchronously (PD=1, FC=0, READY=0)
and holds GCLK low, so sleep needs no clock edge.

Table 1 lists the ports.

| Port | Direction | Function |
|---|---|---|
| EN | in | 1 wakes the front-end, 0 resets the sequencer and stops its clock |
| CLK | in | 20 MHz |
| FCN[3:0] | in | fast-charge count, 6 to 15 allowed, 7 in every bench. Held static while EN is high (not synchronised) |
| PD | out | second synchroniser flop through one inverter (sg13g2_dfrbpq_1 has no inverting output) |
| FC | out | flop |
| READY | out | flop |

No output can glitch, and no latch cell is left in the netlist.

## 1. Clock gate and timing

The AND gate replaced the kit's latch clock gate (`sg13g2_lgcp_1`), whose own clock inverters
toggled at 20 MHz while the front-end slept. At ff_hot the whole macro then took 1.923 uA with CLK
running and 1.365 uA with it stopped (`signoff sim signoff/ilorcn.toml pd --corner ff_hot` at
commit 53c716a); now it takes 1.249 and 1.247 uA (doc/blocks/pwr.md). With EN low
no node of the AND gate moves on a CLK edge: its NAND output is held high by the EN input's PMOS.
EN reaches the gate asynchronously. If EN rises while CLK is high, the gate passes an edge at once,
inside the flops' recovery time, or a runt if CLK falls soon after. On that edge every flop but
sync1 has D equal to its reset value, so only sync1 can go metastable, and sync2 samples it a
whole clock later. A counter preloaded from FCN on that edge would break this argument.

The timing at 20 MHz follows from the gate (T = 50 ns). PD falls T/2 to 2T after EN: EN rising
with CLK low waits for the next rising edge, and the edge that EN itself makes when CLK is high
may be lost to recovery. The RTL has no recovery time, so its longest case is EN just after a CLK
falling edge (1.5T); the wake-up benches raise EN there. In transistor simulation the kit-cell
netlist took both the edge made at EN and the runt (`seq_wake_gl`, section 3). FC plus settle
spans 0.3 us (FCN=0) to 1.8 us (FCN=15), so READY is at most 1.9 us after EN for every FCN.

## 2. Build and test

Table 2 lists the targets of `mk/seq.mk`, run from the repository root.

| Target | Does |
|---|---|
| `make seq` | `build/seq/ilorcn_seq.vvp` (Icarus, wrapper `rtl/ilorcn_seq_cosim.sv` + RTL + kit cell models) for d_cosim, and `build/seq/ilorcn_seq.spice` from `yosys -c syn/ilorcn_seq.tcl` (typical Liberty, kit cells only, `.SUBCKT ilorcn_seq EN CLK FCN0 FCN1 FCN2 FCN3 PD FC READY VDD VSS`, checked; flops named after their Q net, `Xff_sync1` for sync1) |
| `make seq-test` | `tb/ilorcn_seq_tb.sv` on the RTL: 120 passed, 0 failed |
| `make seq-gl-test` | the same bench on the synthesised netlist with the kit's Verilog models (zero delay: Icarus runs without the models' specify blocks): 120 passed, 0 failed |

The bench checks, for FCN 0, 5, 10, 15 and EN 0.1 to 49 ns after a CLK rising edge: one edge each,
PD and FC together, FC width, settle length, READY <= 2.0 us after EN, the awake state held, and
the return to sleep; the asynchronous reset with CLK stopped high and low; a 30 ns EN pulse
ignored; no gated clock edge while EN is low; and (reset test) any X or Z, or any output other
than PD=1 FC=0 READY=0, while EN is low. It has no timing model, so the recovery case above is not
exercised. The planted fault `tests/faults/seq_sync_stage_skipped.patch` makes 64 of its checks
fail.

Synthesis (`make seq`, statistics in `build/seq/yosys.log`) gives 51 cells: 9 sg13g2_dfrbpq_1,
the sg13g2_and2_1 clock gate, 1 sg13g2_tiehi and 40 gates.

`cells/ilorcn_seq_cosim.spice` holds the d_cosim instance (simulation="ivlng", sim_args
"$ROOT/build/seq/ilorcn_seq.vvp") with its bridges: one input threshold at VDD/2, outputs 0/VDD
with 100 ps edges, to be buffered by kit cells. In `cells/ilorcn.spice` three sg13g2_buf_1 carry
PD, FC and READY to the analog switches and the READY pin.

## 3. Figures

The runs are from the repository root with the benches of `char/pwr.toml` (decks in
`char/pwr/`) and of `signoff/ilorcn.toml`; `seq_cosim` needs `build/seq/ilorcn_seq.vvp` and the
others `build/seq/ilorcn_seq.spice` (`make seq`). Every figure is from the schematic, the kit
cells as the kit's transistor SPICE. Table 3 lists the wake-up figures.

| Figure | Value | Run |
|---|---|---|
| Sequencer RTL in d_cosim driving `ilorcn_analog` (real bias) through sg13g2_buf_1 on PD and FC, FCN=15, EN 0.5 ns after a CLK falling edge: PD fall / FC rise after EN | 0.075 us / 0.075 us | `signoff sim char/ilorcn_char.toml seq_cosim --corner tt` |
| FC fall after EN | 1.675 us | same |
| READY rise after EN (through a third sg13g2_buf_1) | 1.875 us | same |
| Synthesised netlist (FCN = 0), EN rising with CLK high 0.5 ns after its rising edge: PD fall after EN, tt / ss_cold | 50.5 / 50.7 ns | `signoff sim char/ilorcn_char.toml seq_wake_gl --corner tt --at ten=100.5e-9,124.3e-9,149.6e-9` (and `--corner ss_cold`) |
| Same, EN rising 0.7 ns before CLK falls (a runt on GCLK, taken by sync1) | 26.7 / 26.9 ns | same |
| Same, EN rising 0.4 ns before CLK rises | 51.4 / 51.6 ns | same |
| FC width and settle length in the three cases | 100.0 ns and 200.0 ns | same |
| Synthesised netlist in the whole macro, awake (started in the state READY leaves), CLK running: supply current of the sequencer and its buffers, two whole clock periods | 3.98 uA | `signoff sim signoff/ilorcn.toml idd --corner tt` (idd_seq_ma) |

Table 4 lists the power-down figures at ff_hot, EN low, FCN = 7.

| Figure | CLK running | CLK stopped | Run |
|---|---|---|---|
| Synthesised netlist plus its three sg13g2_buf_1 (20 whole periods running) | 0.621 uA | 0.619 uA | `signoff sim char/ilorcn_char.toml seq_sleep --corner ff_hot` |
| The same inside the whole macro (VDDD of `ilorcn_open`) | 0.620 uA | 0.618 uA | `signoff sim signoff/ilorcn.toml pd --corner ff_hot` (ipd_seq_run_ua, ipd_seq_stop_ua) |

Table 5 lists single kit cells in the states they hold asleep (`signoff sim char/ilorcn_char.toml
seq_cellleak --corner ff_hot`).

| Cell and state | Leakage |
|---|---|
| sg13g2_dfrbpq_1 in reset, CLK and D low | 35.5 nA |
| sg13g2_and2_1, EN low, CLK low / high | 9.4 / 10.8 nA |
| sg13g2_lgcp_1, GATE and CLK low (the former clock gate) | 30.2 nA |
| sg13g2_buf_1 / sg13g2_buf_2, input low | 10.7 / 19.7 nA |
| sg13g2_inv_1, input low / high | 2.7 / 8.6 nA |
| sg13g2_nand2_1, both inputs low | 0.8 nA |

The sequencer's power-down share is therefore 9 flops x 35.5 nA = 0.32 uA, the clock gate about
0.01 uA, the three buffers 0.03 uA and the 41 other cells about 0.26 uA (the rest of the 0.62 uA).
Nine flops are the least for this function: two synchroniser flops, FC, READY and five counter bits
for the 32 fast-charge clocks of FCN = 15. A cell whose output is low leaks more than one whose
output is high (sg13g2_inv_1: 8.6 against 2.7 nA), because at ff_hot the kit's lv PMOS leaks about
twice the NMOS's current per um (`signoff sim char/ilorcn_char.toml mos_leak --corner ff_hot`).

The first cut of the sequencer (the latch clock gate, ten flops with a 6-bit counter, three
sg13g2_buf_2) took 1.12 uA at ff_hot with CLK running and 0.73 uA with it stopped (`seq_sleep`
with FCN = 5 at commit 53c716a). Most of the difference was the latch gate's clock inverters.

## 4. Layout

The sequencer is placed and routed by the stock OpenROAD-flow-scripts flow of the kit
(`$FLOW_HOME`, platform ihp-sg13g2) from `rtl/ilorcn_seq.sv`. `make seq-flow` runs
`flow/seq_flow.sh`, which starts the flow's own Makefile with `flow/config.mk` and
`flow/ilorcn_seq.sdc` and writes every output under `build/seq_flow`. It then times the routed
layout (6_final) at the slow and the fast corner, one corner loaded at a time, and prints
setup_slack_ns, hold_slack_ns (the worst over both corners) and route_violations for the bench
seq_flow of `signoff/ilorcn.toml`. The script exits non-zero when the flow or a timing run fails,
when check_setup reports a missing constraint, when a loaded net has no parasitics, when u_cg is
no longer sg13g2_and2_1, or when a figure is missing.

Table 6 lists the settings that differ from the platform's defaults.

| Setting | Value | Reason |
|---|---|---|
| Liberty | the kit's `libs.ref` views: typical for synthesis, slow (1.08 V, 125 C) and fast (1.32 V, -40 C) as CORNERS = slow fast | the flow repairs both corners, against the views that the timing afterwards loads (the platform's copies are an older revision) |
| Die and core | 100 um x 100 um, core 60 um x 60 um, 31% utilisation | the platform's power grid needs a core of about 54 um for its TopMetal stripes |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' pin grid |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | routing time |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the clock tree too |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| PRE_FLOORPLAN_TCL | `set_dont_touch` on the net sync1 | hold repair put a delay cell between sync1 and sync2 |
| FILL_CELLS | sg13g2_fill_1 and sg13g2_fill_2 | decap cells break rule M1.b |
| OR_SEED, NUM_CORES | 1, 2 | |

The SDC defines clk on CLK (50 ns) and, on the AND gate's output u_cg/X, the combinational
generated clock gclk that clocks all nine flops. Without it OpenSTA traces the clock's latency
through EN. Uncertainty is 0.2 ns for setup and 0.05 ns for hold, and every cell and net has a
derate of 0.95 early and 1.05 late at both corners. The inputs are driven by sg13g2_buf_4 and each
output carries 10 fF. FCN, PD, FC and READY have 10 ns of maximum and 0 ns of minimum delay
against clk. EN has the same input delay, which bounds its recovery into the flops' resets. Its
removal is cut (set_false_path -hold), because EN is asynchronous and the synchroniser, not the
timing, makes its release safe (section 1).

After the flow, OpenSTA (`sta`) reads `6_final.v`, the flow's `6_final.spef` (OpenRCX with the
platform's nominal rules, the same at both corners), one corner's Liberty from the kit's
`libs.ref` and the same SDC, with propagated clocks. The flow's own last figures, with both corners
in one session, were 37.133 ns of setup and 0.082 ns of hold slack.

Table 7 lists the figures of the routed layout (OpenROAD, 6_final) from the run of 2026-12-23
(`make seq-flow`, and `signoff sim signoff/ilorcn.toml seq_flow --corner tt`).

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack (FCN[1] to cnt[1]) | 37.205 ns | 38.713 ns |
| Worst hold slack (sync1 to sync2 at fast) | 0.268 ns | 0.083 ns |
| Recovery slack, EN to the flops' resets | 39.327 ns | 39.604 ns |
| Clock latency at the flops (CLK through u_cg and two levels of sg13g2_buf_2) | 0.36 to 0.43 ns | 0.16 to 0.19 ns |
| Violations after detailed routing | 0 | |
| Cells (without fill and tap) | 71, 1054 um2 | |

The 71 cells are the 52 of synthesis, three clock buffers and a clock-tree dummy load, eight
sg13g2_buf_1 at the ports, one sg13g2_buf_1 that shares out EN's load of nine resets, and six
sg13g2_dlygate4sd3_1 that hold repair placed on the paths from FCN into the counter compare. The net sync1 runs straight from sync1 to sync2, so the fast
corner's hold slack of 0.083 ns on that path is left as the router made it. The script took
65 s of wall time and 77 s of CPU time (58 s user, 19 s system) on two threads, and 71 s and
84 s under `signoff sim`.

![Routed layout of ilorcn_seq](../img/layout_ilorcn_seq.png)

The picture (`make seq-flow-png`, from `build/seq_flow/.../6_final.gds` by
`layout/plot_layout.py`) shows the 100 um die with the platform's TopMetal ring and stripes,
the cells in the middle of the core and fill cells in the rest of the rows.
