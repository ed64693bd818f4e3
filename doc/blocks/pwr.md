# ilorcn_pwr: power-down clamps, fast-charge bypasses, bias-line filters

`cells/ilorcn_pwr.spice`, ports `VDD VSS EN_PD EN_FC PD PDB VBN G VBPR VBP`. Transistors
sg13_lv only, rppd resistors, cap_cmim; every size is explained beside its device.

| Part | Devices | Why |
|---|---|---|
| Polarity inverters | 4 inverters, NMOS 0.5u/0.13u, PMOS 1u/0.3u | PDB = not EN_PD, PD = not PDB (bias off state PD=1, PDB=0); FCB/FCI likewise. Each device has the length of least off-state leakage at ff_hot: the kit's lv PMOS leaks 7.8 nA/um at 0.13u and 1.2 nA/um at 0.3u, its lv NMOS 3.6 nA/um at 0.13u and 19 nA/um at 0.3u (`signoff sim char/ilorcn_char.toml mos_leak --corner ff_hot`). |
| Gate feed | rppd w=0.5u l=38.2u (20 kohm) VBN->G | keeps the RF gate unloaded. |
| G fast-charge | transmission gate 0.5u/0.13u each | VBN (equal to G settled: 0.46 V at tt, 0.53 V at ss_cold, below) is where an NMOS alone has little overdrive at ss_cold; small, so about 1 fF per side on G. |
| G clamp | NMOS 0.3u/0.13u, gate PD | holds the LNA off; under 1 fF on the RF node. |
| VBN decoupling | none | VBN is the replica diode's node; a cap there only adds its own C/gm to the wake-up, and G's capacitance with the 20 kohm already filters. |
| Tail filter | rppd w=0.5u l=95.9u (50 kohm) VBPR->VBP, cap_cmim 36.5u x 36.5u (2 pF) VBP->VDD | 100 ns by calculation, a pole at 1.6 MHz; the cap to VDD keeps the tail gate with its source on supply steps. |
| VBP fast-charge | transmission gate 2u/0.13u each | VBP settles at 0.63 V at tt and 0.53 V at ss_cold (below); opposite NMOS and PMOS charges cancel most of the injection; its on-resistance is well below the 50 kohm it bypasses, but it lets VBP lag its line by up to 91 mV at ss_cold while the bias starts (below). |
| VBP clamp | PMOS 0.5u/0.3u to VDD, gate PDB | tail off in power down; l=0.3u for low leakage into the 50 kohm node when off. |
| Wire loads | cparasitic 5 fF on PD, PDB, FCI, FCB, VBP, VBPR; 2 fF on G | until drawn. |

## Figures

All are schematic runs (`cells/*.spice`, kit models at the corner named), made from the
repository root with the benches of `char/pwr.toml` (decks in `char/pwr/`).

### With the real bias (`pwr_fc`: the whole `ilorcn_analog`)

`ilorcn_bias` drives VBN (through the LNA replica) and VBPR. EN_PD falls and EN_FC rises at
100 ns, EN_FC falls at 1.6 us (the bias has settled by then at both corners, so the wake-up
figures are with fast-charge on throughout), each through a kit sg13g2_buf_1; LO at its DC
level, no RF. The table gives runs of commit 4858efc (the rebalanced core's 1.09 mA tail).

| Figure | tt | ss_cold | Run |
|---|---|---|---|
| VBP settled (FC on) | 0.593 V | 0.494 V | `signoff sim char/ilorcn_char.toml pwr_fc --corner tt` (and `--corner ss_cold`), schematic |
| G settled (FC on) | 0.462 V | 0.531 V | same |
| VBP within 1 mV of its settled value, from EN_PD falling (bias start-up included) | 347 ns | 581 ns | same |
| G within 5 mV of its settled value, from EN_PD falling | 191 ns | 379 ns | same |
| VBPR (the bias block's output) within 1 mV of its settled value, from EN_PD falling | 336 ns | 556 ns | same |
| Largest lag of VBP behind VBPR through the FC switches while the bias starts | 38 mV | 97 mV | same |
| VBP step when FC opens (5 ns after minus 1 ns before) | -0.096 mV | -0.101 mV | same |
| VBP excursion while FC opens (within 6 ns) | +0.27 / -0.11 mV | +0.25 / -0.10 mV | same |
| G step when FC opens | -0.040 mV | -0.031 mV | same |
| VBP offset left 1 us after FC opens | +0.013 mV | +0.003 mV | same |

The tail current moves about 2/Vov times the VBP step (about 10x for Vov near 0.2 V, an
estimate), so -0.10 mV is about 0.1% of the tail current, inside the 1% wake-up window, and it
has gone 1 us later. At ss_cold VBP is within 1 mV 632 ns after EN_PD falls; the sequencer's
fast-charge must last at least that long there (the whole wake-up with the sequencer is the
`wakeup` bench's, `signoff/ilorcn.toml`). Most of that is the bias block's own start-up (VBPR
within 1 mV at 582 ns), and the switches' lag adds the other 50 ns.

### The switches alone (`pwr_fc_standin`: fixed sources stand in for the bias)

The same sequence on `ilorcn_pwr` alone, with the bias lines replaced by stand-ins: VBPR =
0.7 V behind 5 kohm, VBN = 0.5 V behind 2 kohm, G loaded by 1.5 pF (a cap_cmim for Cdc + Cex +
M1). This separates the switches' own figures from the bias block's start-up. The stand-ins
stay on in power down, where the real bias is off, so there the clamps fight them.

| Figure | tt | ss_cold | Run |
|---|---|---|---|
| VBP from VDD to within 1 mV of 0.7 V, from EN_PD falling (stand-in bias line) | 96 ns | 131 ns | `signoff sim char/ilorcn_char.toml pwr_fc_standin --corner tt` (and `--corner ss_cold`), schematic |
| G to within 5 mV of 0.5 V, from EN_PD falling (stand-in replica) | 47 ns | 94 ns | same |
| VBP step when FC opens | -0.014 mV | -0.089 mV | same |
| VBP excursion while FC opens (within 6 ns) | +0.53 / -0.03 mV | +0.42 / -0.09 mV | same |
| G step when FC opens (1.5 pF stand-in gate load) | -0.051 mV | -0.044 mV | same |

### Power-down leakage (`pwr_leak`: fixed sources stand in for the bias)

`ilorcn_pwr` alone with EN_PD = 1, EN_FC = 0. The bias lines are held by fixed sources at the
values the bias block gives them when off (VBN = 0 V, VBPR = VDD); PD and PDB carry 75 fF for
the bias block's gates.

| Figure | Value | Run |
|---|---|---|
| Cell supply current from VDD in power down | 0.0062 uA at ff_hot | `signoff sim char/ilorcn_char.toml pwr_leak --corner ff_hot`, schematic |
| Same | 0.0001 uA at tt | `signoff sim char/ilorcn_char.toml pwr_leak --corner tt`, schematic |

The clamped states hold in both runs: G at 0 V, VBP at VDD, PD = VDD, PDB = 0 V. With the
inverters' NMOS at l=0.3u the cell took 0.0237 uA at ff_hot; two of them are off in power down
(PD's and FCB's), and at 0.13u they leak a fifth as much.

### Power-down current of the macro at ff_hot

The table below splits the `pd` row's figure at ff_hot (EN low, LO at its DC level, FCN = 7) by block.
The block runs hold each block alone in its power-down state, so their sum differs slightly from
the macro's figure. The table gives the CI run of commit 39599e8 and block runs of 4858efc.

| Part | Current | Run |
|---|---|---|
| Whole macro, CLK running / stopped | 1.263 / 1.261 uA | `signoff sim signoff/ilorcn.toml pd --corner ff_hot` |
| Sequencer and its three buffers (VDDD), CLK running / stopped | 0.620 / 0.618 uA | same (ipd_seq_run_ua, ipd_seq_stop_ua) |
| LNA: M1, gate clamped to VSS, drain at VDD through L1 | 0.413 uA | same (ipd_lna_ua); `signoff sim char/ilorcn_char.toml lna_pd --corner ff_hot` gives 0.413 uA |
| Quad and mixio, tail gate clamped to VDD (MT's channel 0.115 uA) | 0.166 uA | `signoff sim char/ilorcn_char.toml mixer_pd --corner ff_hot` |
| ilorcn_bias | 0.055 uA | same |
| ilorcn_pwr | 0.006 uA | `signoff sim char/ilorcn_char.toml pwr_leak --corner ff_hot` |

The first cut read 1.923 uA with CLK running and 1.365 uA stopped (`pd` at ff_hot, commit
53c716a, FCN = 0). The latch clock gate's toggling made the difference; doc/blocks/seq.md has the
sequencer's part of the saving.

Not yet done: leakage and injection at the corners not listed (ss_hot, ff_cold; ff_hot for
injection); leakage of the cell inside the whole macro is the `pd` bench's
(`signoff/ilorcn.toml`).
