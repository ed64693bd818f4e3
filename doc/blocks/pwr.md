# ilorcn_pwr: power-down clamps, fast-charge bypasses, bias-line filters

`cells/ilorcn_pwr.spice`, ports `VDD VSS EN_PD EN_FC PD PDB VBN G VBPR VBP`. Transistors
sg13_lv only, rppd resistors, cap_cmim; every size is explained beside its device.

| Part | Devices | Why |
|---|---|---|
| Polarity inverters | 4 inverters, NMOS 0.5u/0.13u, PMOS 1u/0.3u | PDB = not EN_PD, PD = not PDB (bias off state PD=1, PDB=0); FCB/FCI likewise. Each device has the length of least off-state leakage at ff_hot: the kit's lv PMOS leaks 7.8 nA/um at 0.13u and 1.2 nA/um at 0.3u, its lv NMOS 3.6 nA/um at 0.13u and 19 nA/um at 0.3u (`signoff sim char/ilorcn_char.toml mos_leak --corner ff_hot`). |
| Gate feed | rppd w=0.5u, two pieces of l=18.96u in series (20 kohm) VBN->G | keeps the RF gate unloaded. |
| G fast-charge | transmission gate 0.5u/0.13u each | VBN (equal to G settled: 0.46 V at tt, 0.53 V at ss_cold, below) is where an NMOS alone has little overdrive at ss_cold; small, so about 1 fF per side on G. |
| G clamp | NMOS 0.3u/0.13u, gate PD | holds the LNA off; under 1 fF on the RF node. |
| VBN decoupling | none | VBN is the replica diode's node; a cap there only adds its own C/gm to the wake-up, and G's capacitance with the 20 kohm already filters. |
| Tail filter | rppd w=0.5u, four pieces of l=23.77u in series (50 kohm) VBPR->VBP, cap_cmim 36.5u x 36.5u (2 pF) VBP->VDD | 100 ns by calculation, a pole at 1.6 MHz; the cap to VDD keeps the tail gate with its source on supply steps. |
| VBP fast-charge | transmission gate 2u/0.13u each | VBP settles at 0.63 V at tt and 0.53 V at ss_cold (below); opposite NMOS and PMOS charges cancel most of the injection; its on-resistance is well below the 50 kohm it bypasses, but it lets VBP lag its line by up to 91 mV at ss_cold while the bias starts (below). |
| VBP clamp | PMOS 0.5u/0.3u to VDD, gate PDB | tail off in power down; l=0.3u for low leakage into the 50 kohm node when off. |
| Wiring | extracted | the cell is drawn (section Layout); its estimated wire loads are gone. |

The pieces of each rppd carry their own heads of 70 ohm, which their lengths include. The table
below compares them with the single resistors of 38.2u and 95.9u that they replace, with 1 V
across each (`signoff sim char/ilorcn_char.toml rppd_pieces --corner NAME`, commit 021be3a). They
agree within 0.03%, so the split leaves the filter figures below unchanged. Those figures were
run on the schematic before the cell was drawn.

| Resistance (kohm) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gate feed, one 38.2u device | 19.538 | 21.282 | 17.862 |
| Gate feed, two 18.96u pieces | 19.536 | 21.276 | 17.862 |
| Tail filter, one 95.9u device | 48.839 | 53.204 | 44.647 |
| Tail filter, four 23.77u pieces | 48.843 | 53.197 | 44.655 |

## Layout

layout/ilorcn_pwr.py draws the cell in 52.4 um x 41.0 um (2148 um2, Figure 5 of doc/layout.md).
The 2 pF cap fills the left side, with VBP on its top plate and its Metal5 bottom plate on VDD.
The switches sit at the lower right in two rows, NMOS over the VSS strap and PMOS under the well
tie, with the Metal2 tracks of the cell's nets in the channel between the rows. From left to right
they are the four inverters, the VBP clamp, the VBP bypass, the G bypass and the G clamp, so that
the devices on G are the ones next to G's port at the right edge. The bypass gates are contacted
outside the rows, on an FCI line under the NMOS row and an FCB line over the PMOS row. The six
rppd pieces stand upright above the switches, with their lower heads taken down to the channel
on Metal3, and the gate feed piece on G sits directly above the G clamp. VDD runs along the
upper edge and reaches the well tie through the cap's bottom plate.

The ports are placed for the assembled core as the following table lists.

| Port | Layer | Where |
|---|---|---|
| VDD | Metal1 and Metal2 strap | upper edge |
| VSS | Metal1 and Metal2 strap on a substrate tie | lower edge |
| EN_PD, PDB, PD, EN_FC | Metal3 | lower edge, below the inverters |
| VBP, VBPR, VBN, G | Metal2 | right edge, on the channel tracks |

The next table compares the extracted wiring of the merged netlist (build/pex/ilorcn_pwr.spice)
with the wire loads that the schematic carried before.

| Net | Extracted (fF) | Estimate before (fF) |
|---|---|---|
| G | 2.70 (1.30 of it to VBN) | 2 |
| PD | 4.83 | 5 |
| PDB | 5.36 | 5 |
| FCB | 4.07 | 5 |
| FCI | 2.49 | 5 |
| VBP | 15.60 (besides the 2 pF) | 5 |
| VBPR | 3.61 | 5 |

The last table gives the runs of commit d9bc049, all on the extracted cell. The macro runs before
the change are of commit 4ffd22e, with the schematic cell and its wire loads.

| Run | Result |
|---|---|
| `signoff run signoff/ilorcn_pwr.toml` | SIGNOFF PASS: DRC clean, LVS 21 devices and 10 ports match, wiring 61.75 fF of Magic's 77.50 fF (six rppd body islands folded) |
| pwr_pd_current (benches/pwr_pd.sp), at most 0.03 uA | 0.000217 uA tt, 0.000026 uA ss_cold, 0.000347 uA ss_hot, 0.000452 uA ff_cold, 0.00695 uA ff_hot; G within 0.05 mV of VSS and VBP within 0.005 mV of VDD at every corner |
| `signoff sim signoff/ilorcn.toml pd --corner ff_hot`, ipd_ua | 1.26276 uA (before: 1.26283 uA) |
| `signoff sim signoff/ilorcn.toml wakeup --corner ss_cold`, t_wake_us | 0.6967 us (before: 0.6961 us) |
| same, t_ready_us | 1.0754 us (before: 1.0754 us) |

The row's share of the plan's "bias and switches 0.1 uA" line is 0.03 uA. The bias takes 0.055 uA
of that line at ff_hot, so the two together stay under it, and the cell's 0.007 uA leaves a
factor of four. benches/pwr_pd.sp holds the cell among the schematics of its neighbours
(ilorcn_bias in its off state on PD and PDB, the LNA with its coils on VBN and G, ilorcn_mixio
on VBP, the transformer and the quad), with EN_PD and EN_FC from kit tie cells, and meters the
cell's own VDD pin.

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
