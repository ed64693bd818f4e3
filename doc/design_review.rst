Design review
=============

Table 1 holds every finding on the ILO-RCN plan and its first circuit: R1 to R11 from the
review of the plan, C1 to C3 from its second reading, D1 to D11 from the review of the first
cut and E1 to E4 from the review of the revised budgets. Each row gives the failing case, its
severity, the fix (or the reason for none), the test or run that covers it and where it stands.
A row is open when its remainder stands in ``signoff/pending``. Figures are schematic
simulations of the CI run of commit c3a1edc ("CI") unless a row names another run; the model
and extracted-core figures are from the CI run of commit a67ca06 named in the README.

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
       current, I_tail/(2 X_ch) >= 50 mV at every corner (E3).
     - ``signoff sim char/ilorcn_char.toml mixer_rf`` (51.2 to 62.5 mV); ``make two-tone``
       (least on-switch current at -25 dBm a tone)
     - done: no on-switch current reaches zero at -25 dBm a tone; the least is 346 uA
       (ss_cold), about half of its -40 dBm value (doc/two-tone.md)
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
     - The margin was spent on channel current and noise down to the E3 line; the gain is
       then bounded near 16 dB before switching losses (doc/failures.md).
     - ``make two-tone`` at five corners
     - done: whole-macro IIP3 -2.92 to -5.45 dBm (ff_cold), 12.6 dB over the row; the model's
       cascade on the extracted core -3.90 to -6.04 dBm (ss_cold, model bench); the
       stretch gain of 15 dB is missed at every corner (13.48 to 14.72 dB), pinned by the
       linear input and the IF common mode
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
     - L1, I_tail and the switches' W*L chosen together, RF and IF parts printed; three
       attempts recorded.
     - ``benches/nf.sp`` (f_rf_part, f_if_part), doc/failures.md
     - open: best 13.53 dB at ss_hot (schematic), 13.55 dB on the extracted core;
       ``noise_figure_1mhz`` pending
   * - E2
     - R_LNA = Q w L1 left out M1's output conductance, so L1 buys at most about 6 dB and Cd
       reaches zero near 7.8 nH.
     - serious
     - L1 chosen with R_LNA = Q w L1 || 1/g_o; L1 2.0 nH keeps Cd at 0.28 pF.
     - ``make rcn-sweep``; the extracted core (CI run of commit 69caebc): resonator 1 stays
       centred at 5.50 GHz with Cd unchanged, and Cex alone was retuned (doc/layout.md)
     - done
   * - E3
     - More gain brings the quad's cut-off into the IIP3 fit window.
     - serious
     - I_tail/(2 X_ch) >= 50 mV at every corner, the tail at 1.3 mA.
     - ``signoff sim char/ilorcn_char.toml mixer_rf``; ``make two-tone``
     - done: 51.4 to 62.4 mV; the mixer stage's slopes hold from -35 to -25 dBm a tone at
       every corner
   * - E4
     - The power-down budget left out the clocked current in sleep.
     - moderate
     - The clock stops at a kit AND gate before any inner node toggles: running costs 1.9 nA
       more than stopped at ff_hot. The leakage left: M1 0.413, sequencer cells 0.62, MT 0.115,
       bias 0.055, quad 0.05 uA.
     - ``benches/pd.sp`` with CLK running and stopped
     - done
