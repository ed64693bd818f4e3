Design review
=============

Table 1 holds every finding on the ILO-RCN plan and its first circuit: R1 to R11 from the
review of the plan, C1 to C3 from its second reading, D1 to D11 from the review of the first
cut, E1 to E4 from the review of the revised budgets, F1 to F19 from the review of the drawn
core, the model and the documents, G0 to G6 from the probe and review of the Q-channel plan,
H1 to H16 from the review of the tail's re-cut (a fresh reviewer given the specification, the plan
and the proposed cut only), I1 from a reading of the documents against the assembled core, and
J1 from a reading of the kit's latch-up rule against the drawn cells.
Each row gives the failing case, its severity, the fix (or the reason for none), the test or
run that covers it and where it stands.
A row is open when its remainder stands in ``signoff/pending``, or, marked "a later revision",
when its fix belongs to work that the plan places after this revision (the drawn core, the model
from block runs, the buyer's datasheet); every row and part of the specification is built and
met meanwhile, so these have no pending row. Figures are schematic
simulations of the CI run of commit c3a1edc ("CI") unless a row names another run; the model
and extracted-core figures are from the CI run of commit a67ca06 named in the README. The rows
of F1 to F19, and the rows that the rebalanced core changed (R1, D2, E1 to E3), give runs on the
extracted core with the cells of commit a2d8c8d (unchanged since), and the last column says
whether this revision or a later one closes each finding.

.. list-table:: Table 1. Findings
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - R1
     - Each on switch carries I_tail/2 plus or minus the RF current, so with a 0.4 mA tail and
       X of 17 to 32 mS the quad cuts off at -34 to -28 dBm and IIP3 cannot reach -18 dBm.
     - serious
     - Current moved from the LNA to the tail; the linear input is budgeted on the channel
       current, I_tail/(2 X_ch), now at least 35 mV at every corner (F1).
     - ``benches/nf.sp`` (vlin_mv, stretch row ``linear_input``: 36.6 mV least, ss_cold);
       ``make two-tone-macro`` (least on-switch current at each fitted level)
     - done: no on-switch current falls under 231 uA at any fitted level (ss_cold, -29 dBm a
       tone, doc/two-tone.md)
   * - R2
     - ilorcn_lna alone has no DC path at G and an open drain fails mu at 100 MHz, so the
       stability bench could not be biased.
     - moderate
     - The stab bench instantiates ilorcn_analog_open, the macro's one wiring, with port 2 at
       the LNA drain D through a bench DC block; bias and power switches enabled.
     - ``benches/stab.sp``, row ``lna_stability``
     - done: mu 1.274 to 1.318
   * - R3
     - An LO common mode of 0.5 V leaves MT out of saturation at ss_cold with the LO at its DC
       level.
     - serious
     - LO common mode 0.30 V, gate low level 0 V; the datasheet states the allowed range.
     - ``make lo-cm-sweep`` (doc/lo-cm-sweep.md); row ``if_common_mode``
     - done: LO common mode 0.20 to 0.35 V allowed with the 1.3 mA tail (IF common mode
       242.7 mV or more at ss_cold with the LO at its DC level); MT keeps 64 mV over its
       Vsd,sat at 0.30 V
   * - R4
     - The power-down figure left out the sequencer's leakage and a 20 MHz clock in sleep.
     - serious
     - EN stops the clock at the sequencer's input; the pd bench runs ilorcn with the
       synthesised sequencer as kit cells, CLK running for eight periods (six judged) and
       then stopped.
     - ``benches/pd.sp``, row ``powerdown_current``
     - done: 1.264 uA at ff_hot, CLK running; 1.262 uA stopped
   * - R5
     - With "final" taken as the run's own last value, a reference that never restarts reads
       as settled at once.
     - serious
     - Final values from an awake reference copy's operating point (nodesets, optran off),
       checked against its drift; the window's end is printed when never settled; the
       start-up bench releases PD with VDD up.
     - ``benches/wakeup.sp``, ``benches/startup.sp`` case 3, ``tests/test_meas.py`` (wake)
     - done: t_wake 0.31 to 0.60 us at the corners and crossings
   * - R6
     - A start-up device stuck on adds the same current to transient and operating point, and a
       failed operating point silently becomes a transient.
     - serious
     - Start-up branch on its own port VDDSU; optran off; the figure is the core's own current
       over its operating point with VDDSU open (D6), and a row bounds the VDDSU current.
     - rows ``bias_startup``, ``bias_startup_branch``; faults ``startup_injector_to_vss``
       and ``startup_shutoff_gate_to_vss``
     - done: both faults caught, each by the row of its cause
   * - R7
     - READY as a bare count rises before the bias starts (FCN = 0) or after 2 us (FCN = 15).
     - moderate
     - READY after a settle count; rows t_ready >= t_wake and t_ready <= 2 us; default FCN 7.
     - rows ``ready_after_wake``, ``ready_time``; ``make fcn-sweep`` (doc/fcn-sweep.md)
     - done: FCN 6 to 15 allowed
   * - R8
     - A tail mirrored from the constant-gm core moves the IF common mode 0.6x to 1.6x over
       the corners.
     - serious
     - V/R tail whose R_R is made of RL's unit segments; its loop has a stability row.
     - rows ``if_common_mode``, ``vr_loop_stability`` and their mismatch rows
     - done: 248.5 to 286.0 mV; phase margin 85.2 deg or more
   * - R9
     - The sign-off run had no time budget: 210 to 250 CPU-minutes, over CI's cut on 2 cores.
     - moderate
     - CPU budget per bench; transients from .op with at most 100 ns of settling; the model
       fault seen first by the LNA's run, the shortest block run of the model bench.
     - doc/runtime.md
     - done: the CI run of commit a67ca06, 19 min 29 s on 8 cores and 72.4 CPU-minutes with
       the model bench and its fault (doc/runtime.md); the function bench is over its own
       4-minute budget, and the model fault reruns the whole model bench at five corners
   * - R10
     - With the IF pole at 28 MHz the mixer's 10 and 15 MHz tones sit on it and IIP3 reads
       1 to 2 dB optimistic.
     - minor
     - IF pole >= 40 MHz (86 MHz at ss_cold with RL 2u x 3.1u); an in-band two-tone at LO+2
       and LO+3 MHz bounds the method's error.
     - ``signoff sim char/ilorcn_char.toml mixer_dc``; ``make two-tone`` in-band case
     - done: the 10/15 MHz method reads 0.27 dB under the in-band case at tt (IF pole
       85 to 102 MHz)
   * - R11
     - The wake-up budget left out the synchroniser and the bias start-up inside the
       fast-charge window.
     - moderate
     - FC window at ss_cold budgeted as sync + start + C dV/I + settle, at most 1.8 us.
     - row ``wakeup`` at five corners and five crossings
     - done: 0.60 us at worst (ss at 1.26 V, -40 C)
   * - C1
     - The 13 dB NF limit names no IF, and switch flicker makes 1 MHz worse than 5 MHz.
     - moderate
     - The nf bench prints the 1 MHz figure; project row ``noise_figure_1mhz``.
     - ``benches/nf.sp``
     - open: 12.37 to 13.53 dB (D1, E1)
   * - C2
     - Wake-up counted at the first entry into the 1% band misses a later kick out of it.
     - moderate
     - The last exit from the band counts.
     - ``tests/test_meas.py`` (a planted later kick)
     - done
   * - C3
     - Nothing bounded how late READY may rise.
     - moderate
     - Row ``ready_time`` (t_ready <= 2 us, EN 1 ns after a CLK edge).
     - ``benches/wakeup.sp``
     - done: 1.075 us (EN just after a CLK falling edge, the longest case with the AND clock gate)
   * - D1
     - The NF estimate refers the IF-band noise to the secondary's current, which includes the
       quad's capacitive current (bench gain 20.1 dB against 15.24 dB measured).
     - serious
     - Signal weight from the channel current at the quad's IF ports; the bench prints the gain
       it implies (tt 15.21 against conv 14.72 dB; ss_hot 14.52 against 13.56 dB, the largest
       gap, 0.96 dB); the circuit was mended (doc/failures.md).
     - ``benches/nf.sp``, ``tests/test_meas.py`` (coil and channel currents 2x apart, the nf
       command line on tests/cases)
     - open: 5 MHz met (9.41 to 10.92 dB), 1 MHz missed at the slow corners
   * - D2
     - The linear-input budget was 15 dB too cautious (IIP3 -3.1 dBm at ff_hot) and cost
       conversion gain.
     - serious
     - The margin is spent on channel current and noise down to Vlin = 35 mV (F1): L1 3.0 nH,
       RL and R_R units 1.7u x 3.1u, tail 1.09 mA.
     - ``make two-tone-macro`` at five corners, extracted core
     - done: whole-macro IIP3 -5.19 to -7.04 dBm (ff_cold), 11 dB over the row; the model's
       cascade -5.32 to -7.64 dBm (ff_cold); the stretch gain of 15 dB met at every corner
       (16.07 to 17.61 dB)
   * - D3
     - Power-down margin 3.8% at ff_hot (1.923 uA against 2 uA).
     - moderate
     - The latch clock gate, whose own clock inverters toggled in sleep, became a kit AND gate
       of CLK and EN; nine flops instead of ten; buf_1 output buffers; short-L NMOS in the
       inverters of ilorcn_pwr (doc/blocks/seq.md, doc/blocks/pwr.md).
     - row ``powerdown_current``; crossings at ff, 105 C with either passive corner
     - done: 1.264 uA (limit 2 uA, target 1.5 uA), 1.264 uA at ff with wcs passives
   * - D4
     - Figures worse at a crossing than at every sign-off corner.
     - moderate
     - Every block's short bench was run at five crossings (doc/crossings.md); the IF common
       mode at ss with bcs passives, 1.14 V, -40 C is a row of signoff/ilorcn_cross.toml.
     - ``signoff run signoff/ilorcn_cross.toml``
     - done: nothing fails at a crossing; the one worse case is a row
   * - D5
     - The start-up, loop and stability benches judged hand copies of the cells.
     - moderate
     - startup and vrloop instantiate ilorcn_pwr, ilorcn_lna, ilorcn_mixio and ilorcn_quad;
       stab and nf instantiate ilorcn_analog_open.
     - ``benches/startup.sp``, ``vrloop.sp``, ``stab.sp``, ``nf.sp``
     - done
   * - D6
     - The start-up figure summed two errors of opposite sign.
     - moderate
     - The locked figure is the core's own current; ``bias_startup_branch`` bounds the VDDSU
       current at 500 nA.
     - rows ``bias_startup``, ``bias_startup_branch`` and both planted faults
     - done
   * - D7
     - Measurement tests passed with min changed to max, an unsquared noise density, one
       sideband used twice, S11 and S22 swapped, or a window that ignores its start.
     - moderate
     - A test for each; each slip was planted on a copy and failed the tests.
     - ``tests/test_meas.py``
     - done
   * - D8
     - offset, s11, nf and stab could solve a transient operating point silently.
     - minor
     - ``optran 1 1 1 0 1u 0`` before every operating point.
     - every bench that solves an operating point
     - done
   * - D9
     - With tones at LO+10 and LO+15 MHz, f2-f1 lands in the 5 MHz IM3 bin.
     - minor
     - The 2*f2-f1 product at 20 MHz is printed beside it, and IM2 is reported with mismatch
       samples.
     - ``make two-tone``
     - done: 20 MHz and 5 MHz products within 0.2 dB in the mixer stage; with three
       mismatch samples their ratio moves 0.08 dB at most (second order at least 18 dB under
       IM3)
   * - D10
     - ``make test`` judged the sequencer's bench itself, which the seq_bench row does.
     - minor
     - ``make test`` leaves it to the sign-off.
     - Makefile
     - done
   * - D11
     - The measurement code used numpy only.
     - minor
     - S-parameters and mu through scikit-rf; the two-tone fits through scipy.
     - ``meas/``
     - done
   * - E1
     - L1 and RL alone cannot bring the 1 MHz NF to 12 dB.
     - serious
     - L1, I_tail and the switches' W*L chosen together with the RF and IF parts printed; three
       attempts under the 50 mV line recorded, the fourth (F1) under the 35 mV line kept.
     - ``benches/nf.sp`` (f_rf_part, f_if_part), doc/failures.md, doc/blocks/mixer.md Table 2
     - done: 10.95 to 12.29 dB at 1 MHz (ss_hot) on the extracted core; ``noise_figure_1mhz``
       met
   * - E2
     - R_LNA = Q w L1 left out M1's output conductance, so L1 buys at most about 6 dB and Cd
       reaches zero near 7.8 nH.
     - serious
     - L1 chosen with R_LNA = Q w L1 || 1/g_o; L1 3.0 nH gives R_LNA 706 ohm and keeps Cd at
       10.4u (about 0.17 pF).
     - ``make rcn-sweep`` (in ``make test``, doc/rcn-sweep.md); the Cd sweep on the extracted
       core (doc/blocks/lna.md, Table 7)
     - done
   * - E3
     - More gain brings the quad's cut-off into the IIP3 fit window.
     - serious
     - The 50 mV line is withdrawn (F1); the fit window is chosen from the data instead: only
       levels whose least on-switch current stays above 50 uA and whose IM3 steps stay within
       3 +- 0.3 are fitted, and the window moves down where it must.
     - ``make two-tone-macro`` (meas/ilorcn_twotone.py window, tests in tests/test_twotone.py)
     - done: at ss_cold the window moved to -31 and -29 dBm (slope 2.76); every corner passes
       -12 dBm
   * - E4
     - The power-down budget left out the clocked current in sleep.
     - moderate
     - The clock stops at a kit AND gate before any inner node toggles: running costs 1.9 nA
       more than stopped at ff_hot. The leakage left: M1 0.413, sequencer cells 0.62, MT 0.115,
       bias 0.055, quad 0.05 uA.
     - ``benches/pd.sp`` with CLK running and stopped
     - done
   * - F1
     - The 1 MHz NF was listed as out of reach under a plan line (Vlin >= 50 mV), not under a
       row, while the macro's IIP3 sat about 12 dB above its limit.
     - serious
     - The line is Vlin >= 35 mV with the macro's two-tone at five corners; L1 3.0 nH, Cd 10.4u,
       RL and R_R units 1.7u x 3.1u (tail 1.09 mA at tt).
     - nf, conv, s11, idd at five corners and nf at the crossings (``signoff sim``); ``make two-
       tone-macro``
     - done, this revision: 1 MHz 10.95 to 12.29 dB, 5 MHz 8.23 to 9.92 dB, gain 16.07 to 17.61
       dB, 1.733 mA at tt, macro IIP3 -7.04 dBm worst
   * - F2
     - The static-LO estimate overstates switch flicker and rewards long switches that the 50-ohm
       LO no longer commutates.
     - method
     - The rows stay defined by the estimate; switch sizes are judged on the transient gain too
       (192u/0.3u kept); the gate-injection comparison is recorded.
     - ``make gate-injection`` (char/mixer/gate.sp, schematic): 2.51 against 0.765 V/V at tt,
       2.23 against 0.695 V/V at ss_hot on the assembled core's cells (doc/blocks/mixer.md,
       section 3.1)
     - done, this revision
   * - F3
     - ``make rcn-sweep`` stopped on a singular matrix at the ideal bias stand-ins, and its
       record predated the cells.
     - serious
     - The sweep simulates the macro's wiring with the real bias and power cells (drawn cells
       extracted) and runs in ``make test``; doc/rcn-sweep.md and its figure are generated
       (meas/rcn_sweep.py) and name their run.
     - ``make rcn-sweep`` in CI; tests/test_rcn_sweep.py
     - done, this revision
   * - F4
     - The LO common-mode and FCN sweeps behind the operating ranges were stale.
     - moderate
     - Both rerun on the extracted core of this revision; their records are generated
       (meas/sweep_record.py) and name commit and date.
     - ``make lo-cm-sweep``, ``make fcn-sweep`` (doc/lo-cm-sweep.md, doc/fcn-sweep.md)
     - done, this revision
   * - F5
     - The model's agreement row cannot fail: its gain takes h_in from the conv run it is
       compared with, and its wake-up times and noise come from whole-macro runs.
     - serious
     - Every model parameter from block runs, the fast-charge length computed in the model.
     - model bench without whole-macro decks; a slip that moves model and transistors apart
     - open, a later revision
   * - F6
     - The model fault lna_replica_width_zero edits a generated extracted netlist that LVS would
       reject.
     - serious
     - A slip made in a cell and its layout script alike that moves a model figure.
     - the fault in CI
     - open, a later revision
   * - F7
     - The bias layout carries switches for its faults (MS3's Metal1 and MS2's poly drawn to the
       VSS track).
     - moderate
     - Each net to its own track (MS3's source strip and MS2's gate end at their VN tracks); the
       patches change the row list and, for MS2, add the VSS track, in cell and script alike.
     - both bias faults in CI (startup_injector_to_vss, startup_shutoff_gate_to_vss)
     - done, this revision
   * - F8
     - min for max in the LNA intercept or in meas/ilorcn_twotone.py passed every test (equal
       lower and upper intercepts in the cases).
     - moderate
     - Cases with unequal lower and upper intercepts in both orders for both functions.
     - tests/test_model_meas.py, tests/test_twotone.py; each mutation fails them
     - done, this revision
   * - F9
     - The drawn cells' own benches stood in for their neighbours (ideal 1.3 mA tail, ideal 25 uA
       into IBN, retyped replica and tail unit).
     - moderate
     - quad.sp, lna_s11.sp and bias.sp instantiate the real neighbour cells; lna_s11 loads the
       drain with the transformer, quad and tail.
     - rows quad_channel_share (-7.24 dB worst), lna_s11 (-10.43 dB worst), bias_cell_startup;
       each fails on a broken block
     - done, this revision
   * - F10
     - The 1 MHz NF at the crossing ss_bcs_cold (13.64 dB) stood only in a pending reason.
     - minor
     - Row noise_figure_1mhz_cross in signoff/ilorcn_cross.toml at every crossing.
     - that row in CI (11.65 dB worst, ss_highv_cold, before CI)
     - done, this revision
   * - F11
     - The merge's notes were wrong (the folded islands are rppd body pieces) and a port reached
       only by capacitors would be folded.
     - minor
     - Notes corrected (doc/layout.md, Table 2), ports exempt.
     - tests/test_pex_merge.py, a port reached only by capacitors
     - done, this revision
   * - F12
     - The tail cannot be matched to its reference: MR and MT, R_R and RL lie in different cells.
     - serious
     - MR and R_R moved into ilorcn_mixio: one PMOS row (two dummies, 14 MT fingers, MR's two,
       14 MT fingers, two dummies, MR at the centroid) and one rppd row of 24 units (R_R 1-4,
       RLP, R_R 5-16, RLN, R_R 17-20, a dummy at each end); ilorcn_bias_vr removed.
     - rows if_common_mode_mc and tail_current_mc (30 samples) and tail_ratio
       (signoff/ilorcn_mixio.toml), on the extracted core
     - done, this revision
   * - F13
     - The LNA replica is a lone finger whose ratio rests on DIBL.
     - moderate
     - MR on M1's row at M1's 0.51 um pitch, one orientation, two dummies between them and one at
       each end (doc/blocks/lna.md, section on the layout). A divider holding MR's drain at
       0.8 V cost READY's margin at ss_cold (0.379 to 0.035 us) and did not narrow the spread,
       so the diode stays (doc/blocks/lna.md, Table 2).
     - lna_current_mc on the extracted cell of commit 935970d (0.410 to 0.609 mA, 30 samples) and
       on the extracted core in CI;
       wakeup at ss_cold and pd at ff_hot for the divider
     - done, this revision
   * - F14
     - Substrate and ground returns are not modelled (no tie ring in the quad, LO over bare
       substrate, Metal1 VSS in the LNA).
     - moderate
     - Tie ring, LO over the n-well or shielded, thick-metal VSS with one landing for Ls. The
       LNA has its Metal5 VSS over the ring, the replica and Cd, with one TopMetal1 landing for
       Ls beside the S tab, on the core's bottom edge. The quad has a ptap ring (port VSS) and its
       well runs on under the LO lines and trunks; the core's LO lines cross the quad's and the
       tail cell's wells.
     - ``make vss-return`` (s11 and conv with 50 and 100 pH in the VSS return, doc/layout.md)
     - done, this revision
   * - F15
     - layout/ilorcn_bias_ref.py is a small channel router with its own spacing checker.
     - style
     - The row lists stay; the channel tracks and trunks are tables drawn by hand; the spacing
       checker is gone.
     - DRC and LVS of ilorcn_bias (the GDS differs from the earlier one only where F7 moved it)
     - done, this revision
   * - F16
     - The datasheet showed the typical active current as the worst (2.48 mA at ff_hot).
     - moderate
     - Stretch row active_current_corners at every corner, printed beside the locked tt row.
     - row active_current_corners in CI
     - done, this revision (the row); the buyer's table in a later revision
   * - F17
     - The datasheet is not what a buyer reads, and an about field claimed what its figure
       missed.
     - moderate
     - Every row's about states its condition (this revision); min, typ, max and labelled plots
       later.
     - signoff/ilorcn.toml read against its rows
     - open in part, a later revision
   * - F18
     - The LNA's intercept in CI comes from one level.
     - minor
     - Two levels and a checked slope.
     - the model bench prints the slope
     - open, a later revision
   * - F19
     - A new user waits in silence and meets the kit's warnings and bare file errors.
     - minor
     - Run times printed, warnings to a log, a PDK_ROOT guard and ``make help``.
     - a run of the README's commands
     - open, a later revision
   * - G0
     - Probe of the Q-channel plan on copies of the rebalanced cells (not a fault): full-size
       quads 19.3 / 18.0 dB a channel, 1 MHz NF 11.7 / 12.7 dB at tt / ss_hot; half-width quads
       13.9 dB.
     - none
     - Its numbers set the Q-channel budgets of the plan.
     - the Q-channel benches when that mode is built
     - open, a later revision (the Q-channel mode)
   * - G1
     - Neither I-only option met both the 35 mV linear input and the 1 MHz NF: 30.4 mV in I/Q
       mode and 22.8 mV with half the tail at ss_hot.
     - serious
     - Budgets per mode (I/Q >= 30 mV, IIP3 >= -15 dBm in both modes, 1 MHz NF <= 12.7 dB with a
       knob besides l2).
     - two-tone at five corners in both modes
     - open, a later revision (the Q-channel mode)
   * - G2
     - The LO gate RC turns any I/Q path difference into quadrature error: 1% of R or C is about
       0.22 degrees.
     - moderate
     - Extracted I and Q LO nets equal within 1%; the LO driver's match and skew stated; an iq
       run with the Q source at 50.5 ohm.
     - iq bench and its recorded run
     - open, a later revision (the Q-channel mode)
   * - G3
     - READY stayed high through a mode change while the IF common mode moved to 0.555 V.
     - serious
     - The macro drives LOQ_EN; READY falls first, the tail part and LOQ_EN switch together on
       the next clock edge.
     - wake-up bench with IQ toggled both ways
     - open, a later revision (the Q-channel mode)
   * - G4
     - A settle count alone lets READY rise with the tail 15% low after IQ 0 to 1.
     - serious
     - A mode change fast-charges for the FCN count, then the settle count.
     - t_ready >= t_settled in both directions at ss_cold and ff_hot
     - open, a later revision (the Q-channel mode)
   * - G5
     - The added benches overran CI: about 23 CPU-minutes a corner, 140 for 30 mismatch samples.
     - serious
     - Rejection from the wanted tone's gain ratio and phase, a short mismatch bench, the full
       run as a recorded target.
     - CI time
     - open, a later revision (the Q-channel mode)
   * - G6
     - With the Q LO lagging, I + jQ selects LO-IF.
     - minor
     - I - jQ selects LO+5 MHz, the tone that conv and function treat as wanted.
     - the iq bench's known-answer test
     - open, a later revision (the Q-channel mode)
   * - H1
     - In the cut as shown, the quad drove QIFP/QIFN while the loads sat on IFP/IFN, with no join.
     - serious as written
     - No change: the excerpt left out ilorcn_analog's join of QIFP/QIFN to IFP/IFN at its ports,
       which the macro has always had.
     - every transient row (conv, function, idd) at five corners
     - done, this revision
   * - H2
     - Once GR and VBPR are joined in drawn metal, the assembled core's flat extraction leaves no
       point to break the V/R loop.
     - moderate
     - GR and VBPR are separate pins of ilorcn_core, joined in ilorcn_analog; benches/vrloop.sp
       injects between them on the extracted core.
     - vr_loop_stability at five corners, vr_loop_stability_mc
     - done, this revision
   * - H3
     - The V/R phase margin falls with the X route's capacitance (72.6 deg with 200 fF, 49 deg
       with 1 pF, ss_cold); the 78 deg of the amplifier's comment was stale.
     - minor
     - The X route of the assembled core carries 23 fF (extracted); the comment names the bench,
       not a figure.
     - vr_loop_stability on the extracted core
     - done, this revision
   * - H4
     - Coupling onto X: 5 fF from a 1 V line gives about 0.1 mV of IF common mode; an LO line
       beside X would put LO on the amplifier's gate.
     - minor
     - X runs on its own track in the channel and crosses the LO lines once, on Metal5 over
       their Metal4, where it drops onto MR's drain: 0.16 fF to LOP and 0.36 fF to LON against
       23 fF to the rails (extracted), about 5 mV of LO at X.
     - offset and idd on the extracted core
     - done, this revision
   * - H5
     - MT:14*MR moves from +2.6% to -5.0% as CT goes from 0.6 to 0.9 V, four to seven times the
       random spread.
     - minor
     - The ratio is a row on the tail cell in the macro's wiring (0.95 to 1.05; 0.964 least at
       ss_cold, where MT's Vsd is 0.27 V against MR's 0.40 V).
     - tail_ratio (signoff/ilorcn_mixio.toml)
     - done, this revision
   * - H6
     - The PMOS row cancels a linear gradient only; its outer MT fingers sat one dummy from the
       diffusion end.
     - minor
     - Two dummies at each end; MR at the centroid; the well edge more than 4 um from MT.
     - DRC and LVS of ilorcn_mixio
     - done, this revision
   * - H7
     - The rppd row: strap and return resistance are not extracted (0.185% of tail a strap ohm,
       0.19% of IF common mode a return ohm).
     - minor
     - No change: the extraction is capacitance only, as the plan sets; the straps are Metal1 at
       the heads' full width and the RL returns run straight to the tie under the row.
     - none (capacitance-only extraction)
     - open: no run can show it on this extraction
   * - H8
     - The dummies are not in the netlist, so LVS might fail.
     - moderate
     - No change: the match drops shorted dummies.
     - DRC and LVS of ilorcn_mixio and ilorcn_core
     - done, this revision
   * - H9
     - R_R's ground is the tail cell's, which carries the tail current, while VREF's is the
       bias's (1 mV between them moves the tail 0.13%).
     - minor
     - The two cells' VSS are joined by the Metal1 rail and line of the core; the resistance is
       not extracted.
     - none (capacitance-only extraction)
     - open: no run can show it on this extraction
   * - H10
     - A mismatch row on the tail cell alone would miss the amplifier, which sets most of the
       tail's spread (9.1 mV sigma at X).
     - minor
     - The mismatch rows sample the whole extracted core: tail_current_mc and if_common_mode_mc.
     - tail_current_mc, if_common_mode_mc (30 samples)
     - done, this revision
   * - H11
     - The bias cell's own current no longer holds MR, so the start-up row cannot see the V/R
       loop settle a few percent wrong.
     - moderate
     - Row vr_loop_startup: the tail current in the secondary's halves after the ramps and PD
       release over its operating point.
     - vr_loop_startup at five corners
     - done, this revision
   * - H12
     - The plan's cells table, benches and configurations name the old cut.
     - moderate
     - The README's blocks table, the benches and every configuration follow the cut; the plan
       itself is the project's requirement and is not edited here.
     - signoff run of every configuration in CI
     - done, this revision
   * - H13
     - I_tail*RL is not the IF common mode, which is I_tail*RL/2 = 0.28 V.
     - minor
     - Comment corrected in cells/ilorcn_mixio.spice.
     - if_common_mode
     - done, this revision
   * - H14
     - The cut leaves no room for the Q channel's two more load units, and a switched part of MT
       must stay symmetric about MR.
     - minor
     - No change now; the Q-channel revision redraws the row and splits MT symmetrically.
     - none
     - open, a later revision (the Q-channel mode)
   * - H15
     - Power-down of the new cut: every path off (ff_hot: tail cell 131 nA, bias 46 nA, switches
       7 nA).
     - none
     - No change.
     - powerdown_current on the extracted core
     - done, this revision
   * - H16
     - Style: ilorcn_pwr had no banner and named the removed ilorcn_bias; stale figures in
       comments.
     - style
     - Banner added, names and figures corrected.
     - none
     - done, this revision
   * - I1
     - Layout notes said both finger forms pass; on the current core the one-finger form misses
       the 1 MHz NF row at ss_hot.
     - documents
     - Text corrected; "Extracted core" now says fingers are merged.
     - none
     - done, this revision
   * - J1
     - LU.b in ilorcn_bias_ref: the bottom 1 um of its core NMOS row (six devices) lay 20.8 um
       from the bottom substrate tie and 21.0 um from the one above, over the kit's 20 um. The
       kit's DRC deck, which signoff runs, flags an active only when no part of it is within
       20 um of a tie, and passed the cell.
     - serious
     - A substrate tie up the right side of the cell's NMOS rows, joined to the tie above; the
       row's far end is 18.2 um from it. No device moved; the merged extraction's wiring changed
       by 0.015 fF at most between any two nets.
     - ``make lu-check`` (layout/lu_check.py, every part of each NMOS active in every drawn cell
       and the core; tests/test_lu_check.py), in CI; ``signoff run signoff/ilorcn_bias.toml``
       (DRC, LVS, extraction, start-up row)
     - done, this revision
