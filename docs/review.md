# Review table

One line for each finding of the plan's design review (R1 to R11; the findings are summarised
here in the project's own words) and for each case of the second reading
(doc/design_review.rst). "Run" names the command that covers it; every figure is from schematic
simulation (nothing is drawn yet). Status: done (built and run, met), open (built in part or
not met; the open part stands in signoff/pending). Figures over five corners are from the CI run of commit 746d3a8
on 2026-12-23 unless the line names another run.

| Finding | What it guards | Test or run | Status |
|---|---|---|---|
| R1 | The tail bounds the linear input: each on switch carries I_tail/2 +- the RF current, so I_tail/(2X) >= 40 mV peak at the worst corner | `signoff sim char/ilorcn_char.toml mixer_rf --corner C` (X through the switch channels, X_ch, and through the secondary, X_coil; docs/blocks/mixer.md); `make two-tone` (least on-switch current from each switch's channel current and from 0 V probes in the quad's IF ports, docs/two-tone.md) | done: I_tail/(2 X_ch) is 51.8 to 59.1 mV over the five corners (27 mV with the coil current). No on-switch current reaches zero at -25 dBm a tone, the top of the IIP3 fit: 28.8 uA least (ss_cold), cut-off extrapolated near -22 dBm a tone; slopes of the mixer stage within 0.1 of 1 and 3 at every corner |
| R2 | The stability bench is biased as in the circuit and its drain port is loaded by L1 and the transformer | benches/stab.sp (LNA with Lg, Cdc, Ls, bias and pwr enabled, quad static; ports RFIN and D), post `meas/ilorcn_meas.py mu`; row `lna_stability` | done: mu_min 1.2815 to 1.2825 (0.1 to 10 GHz) |
| R3 | An LO common mode high enough to starve the tail | LO DC coupled at 0.30 V in every bench; `make lo-cm-sweep` (docs/lo-cm-sweep.md) | done: gain 14.4 to 15.4 dB and IF common mode 240 to 297 mV over an LO common mode of 0.20 to 0.40 V at ss_cold and ff_hot; at 0.45 V with the LO at its DC level, ss_cold, the tail starves (228 mV, falling faster): datasheet range 0.20 to 0.40 V |
| R4 | The power-down figure includes the logic, its leakage and a running clock | benches/pd.sp: ilorcn with the synthesised sequencer (kit standard-cell SPICE from `make seq`), CLK running for 10 periods and then stopped, the larger current judged; row `powerdown_current` | done: 1.923 uA at ff_hot (limit 2 uA), the sequencer's cells alone about 1.1 uA at ff_hot (docs/blocks/seq.md) |
| R5 | The wake-up's final values come from a live reference, and the start-up bench releases PD with VDD up | benches/wakeup.sp (an awake reference copy held by tie cells, optran off, nodesets; finals from its operating point, checked against its drift); benches/startup.sp PD-release case; tests/test_meas.py (wake: reference drift, last entry) | done: t_wake 0.31 to 0.73 us (ss_cold) |
| R6 | The start-up ratio cannot compare the reference with itself | benches/startup.sp (start-up branch on its own port VDDSU; core plus start-up current over the core's .op with VDDSU open; optran off); planted faults (tests/faults/) on row `bias_startup`: `startup_injector_to_vss` (the injector feeds nothing: the core starts by leakage at 105 C, so only the cold corners catch it) and `startup_shutoff_gate_to_vss` (the injector never turns off) | done: iref_ratio 1.0007 to 1.0017; faults: `startup_injector_to_vss` caught at 3 of 5 corners (2.10 at ff_cold), `startup_shutoff_gate_to_vss` at 5 of 5 (1.38 to 2.31) |
| R7 | READY after a settle count, no earlier than the wake-up, no later than 2 us | rtl/ilorcn_seq.sv (SETTLE count after FC); rows `ready_after_wake` and `ready_time`; `make fcn-sweep` (docs/fcn-sweep.md) | done: allowed FCN 6 to 15, default 7 |
| R8 | I_tail*RL, the IF common mode, within +-20% over the corners | the V/R tail (ilorcn_bias, R_R of RL segments); row `if_common_mode` (offset.vcm_dc_mv, 224 to 336 mV); its loop's stability: row `vr_loop_stability` (benches/vrloop.sp) | done: IF common mode 250.9 to 290.0 mV (-10% to +4% of 280 mV); V/R loop phase margin 79.3 to 86.8 deg |
| R9 | The sign-off run has a time budget | CPU time per bench and corner, docs/runtime.md; transients from .op with at most 100 ns of settling | done for the transistor benches: every bench within its budget per corner; the whole CI 3 min 41 s on 8 cores, 24.7 CPU-minutes; the model's runs wait for the model |
| R10 | The mixer's two-tone must not sit on the IF pole | IF pole >= 40 MHz: `signoff sim char/ilorcn_char.toml mixer_dc --corner C` (56 to 68 MHz differential with 10 kohm \|\| 2 pF); `make two-tone`'s in-band case (LO+2 and LO+3 MHz, tt, -25 dBm a tone) | done: the pole is met, and the 10/15 MHz method referred through the 5 MHz gain reads within 0.02 dB of the in-band case (0.12 dB low through the 10 MHz gain). The model's `iip3` row stays pending |
| R11 | The wake-up budget: synchroniser, start-up, fast-charge window and settling | wake-up bench at every corner and `make fcn-sweep` at ss_cold | done: at ss_cold the macro is awake 0.73 us after EN with FCN = 7, inside its 1.8 us window |
| Case 1 (doc/design_review.rst) | NF at the low end of the IF band | nf bench prints nf_dsb_1mhz_db; row `noise_figure_1mhz` | done: 10.45 to 12.06 dB (ss_cold) after the switches were lengthened to 0.2u (first cut 16.4 to 17.5 dB) |
| Case 2 | Wake-up counted at the last entry into the 1% band | `meas/ilorcn_meas.py wake` and its test with a planted later kick | done |
| Case 3 | READY bounded late | row `ready_time` | done: 1.100 us at every corner with FCN = 7; 1.90 us with FCN = 15 at ss_cold (`make fcn-sweep`) |
