// -----------------------------------------------------------------------------
// ilorcn_model_tb.sv   Self-checking testbench of the ILO-RCN model
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

// Known answers
// Cascade: G_N 10 mS, A_lna 2 V and A_mix 20 mA, which is 2 V of EMF at the source. Then
// 1/A^2 = 1/4 + 1/4, so A^2 = 2 V^2 and IIP3 = 2/(8*50) W = 5 mW = 6.9897 dBm, 3.0103 dB below
// either stage alone (4/(8*50) W = 10 mW = 10 dBm).
// Noise: at 290 K, 4kT*Rs = 8.0078e-19 V^2/Hz and 4kT*Rs*G_N^2 = 8.0078e-23 A^2/Hz. S_mix is
// 8 times that (6.40621136e-22 A^2/Hz), so with F_lna 2 the noise factor is 2 + 8 = 10 (10 dB).
// IF pole: Z0 500 ohm and fp 20 MHz give 500/sqrt(1.25) = 447.21 ohm at 10 MHz and
// 500/1.25 = 400 ohm at 15 MHz. At 5 MHz |Z| = 500/sqrt(1.0625) = 485.07 ohm, so the gain per
// volt at RFIN (h_in 0.5) is 10 mS * 485.07 ohm / 0.5 = 9.7014 (19.7367 dB). A flat pair at
// 300 ohm gives 10 mS * 300 ohm / 0.5 = 6 (15.5630 dB).
// Wake-up: t_wake 0.4 us and t_ready 1.0 us. The gain 1 - exp(-t/tau), tau = 0.4 us/ln(100),
// is 0.99 at 0.4 us, so it is outside 1% at the model step 0.399 us after EN and inside from
// 0.401 us on.

module ilorcn_model_tb;
    localparam real DT   = 2e-9;
    localparam real UNIT = 1e-9;
    localparam real STEP = DT / UNIT;
    localparam real PI   = 3.141592653589793;
    localparam real RS   = 50.0;
    localparam real H_IN = 0.5;

    // Tolerances
    // A factor of 2 moves a gain by 6 dB and an intercept or noise factor by 3 dB, and a swapped
    // sign in either stage's product makes the cascade's IIP3 diverge.
    localparam real TOL_GAIN_DB = 0.01;      // the 2 ns step costs 0.0014 dB at 5 MHz
    localparam real TOL_IIP3_DB = 0.05;      // higher-order products, 0.003 dB here
    localparam real TOL_NF_DB   = 0.5;       // the estimate's sigma is 0.11 dB (1500 bins)
    localparam real TOL_EQ      = 1e-9;      // relative, equations of the model

    // block values
    real g_n_s = 10e-3, a_lna_v = 2.0, z_mix10_ohm = 447.2135955, z_mix15_ohm = 400.0;
    real a_mix_a = 20e-3, f_lna = 2.0, s_mix_a2hz = 6.40621136e-22, temp_c = 16.85;
    real t_wake_s = 0.4e-6, t_ready_s = 1.0e-6;
    int  seed = 1;

    real  e_re = 0.0, e_im = 0.0;
    logic EN = 1'b0, noise_en = 1'b0;

    wire real  v_if;
    wire logic READY, SETTLED;

    ilorcn_model #(.DT(DT)) dut (
        .g_n_s(g_n_s), .a_lna_v(a_lna_v), .z_mix10_ohm(z_mix10_ohm), .z_mix15_ohm(z_mix15_ohm),
        .a_mix_a(a_mix_a), .f_lna(f_lna), .s_mix_a2hz(s_mix_a2hz), .temp_c(temp_c),
        .t_wake_s(t_wake_s), .t_ready_s(t_ready_s), .seed(seed),
        .e_re(e_re), .e_im(e_im), .EN(EN), .noise_en(noise_en),
        .v_if(v_if), .READY(READY), .SETTLED(SETTLED));

    `include "ilorcn_model_bench.svh"

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int passed = 0, failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("pass: %s", what);
        end else begin
            failed++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    task automatic check_near(input real value, input real want, input real tol, input string what);
        check(value >= want - tol && value <= want + tol,
              $sformatf("%s: %0.4f, want %0.4f +- %0.4g", what, value, want, tol));
    endtask

    task automatic check_equation(input real value, input real want, input string what);
        check(value >= want * (1.0 - TOL_EQ) && value <= want * (1.0 + TOL_EQ),
              $sformatf("%s: %0.9g, want %0.9g", what, value, want));
    endtask

    // edges of READY and SETTLED
    realtime t_en, t_settled, t_ready;
    int      settled_edges = 0, ready_edges = 0;
    always @(posedge SETTLED) begin t_settled = $realtime; settled_edges++; end
    always @(posedge READY)   begin t_ready   = $realtime; ready_edges++;   end

    // the IF and the flags stay at zero for a number of samples
    task automatic check_asleep(input int samples, input string what);
        int awake_samples = 0;
        repeat (samples) begin
            #(STEP);
            if (v_if != 0.0 || READY !== 1'b0 || SETTLED !== 1'b0) awake_samples++;
        end
        check(awake_samples == 0, $sformatf("%s: IF zero, READY and SETTLED low (%0d samples not)",
                                            what, awake_samples));
    endtask

    real wake [0:999];
    real noise [0:WINDOW-1];
    int  differing;

    // samples from `skip` on that differ from noise[] by more than 1e-9 of its largest
    task automatic count_differing(input int skip);
        real largest = 0.0;
        differing = 0;
        for (int n = 0; n < WINDOW; n++) if (noise[n] ** 2 > largest ** 2) largest = noise[n];
        for (int n = 0; n < WINDOW; n++) begin
            #(STEP);
            if (n >= skip && (v_if - noise[n]) ** 2 > (1e-9 * largest) ** 2) differing++;
        end
    endtask

    function automatic real db20(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    initial begin
        real e_gain_v, e_tone_v, gain_emf, im3_v, psd, four_ktrs;
        int  n, outside;

        e_gain_v  = $sqrt(8.0 * RS * 1e-7);  // -40 dBm
        e_tone_v  = $sqrt(8.0 * RS * 1e-6);  // -30 dBm
        four_ktrs = 4.0 * 1.380649e-23 * 290.0 * RS;
        #(STEP / 2);

        // asleep from time zero, a tone at the input
        tone1_v  = e_gain_v;
        tone1_hz = 5e6;
        check_asleep(100, "EN low from time zero");

        // wake-up: the tone at the LO (a constant envelope)
        tone1_hz = 0.0;
        EN   = 1'b1;
        t_en = $realtime;
        for (n = 0; n < 1000; n++) begin
            #(STEP);
            wake[n] = v_if;
        end
        check(settled_edges == 1 && ready_edges == 1,
              $sformatf("one edge each of SETTLED and READY (%0d, %0d)", settled_edges, ready_edges));
        check_near((t_settled - t_en) * UNIT * 1e6, 0.4, 1e-6, "SETTLED after EN (us)");
        check_near((t_ready - t_en) * UNIT * 1e6, 1.0, 1e-6, "READY after EN (us)");
        // sample n holds the model step (2n + 1) ns after EN
        outside = 0;
        for (n = 200; n < 1000; n++) if (wake[n] < 0.99 * wake[999] || wake[n] > 1.01 * wake[999]) outside++;
        check(wake[199] < 0.99 * wake[999],
              $sformatf("IF gain outside 1%% at 0.399 us (%0.5f of final)", wake[199] / wake[999]));
        check(outside == 0, $sformatf("IF gain inside 1%% from 0.401 us on (%0d samples outside)", outside));

        // gain at 5 MHz through the IF pole
        tone1_hz = 5e6;
        #(WINDOW * STEP);
        spectrum();
        gain_emf = amplitude(power[5]) / e_gain_v;
        check_equation(dut.z0_ohm, 500.0, "Z0 (ohm) from Z10 and Z15");
        check_equation(dut.f_pole_hz, 20e6, "IF pole (Hz) from Z10 and Z15");
        check_near(db20(gain_emf / H_IN), 19.7367, TOL_GAIN_DB, "gain at 5 MHz, IF pole at 20 MHz (dB)");

        // gain at 5 MHz with no roll-off
        z_mix10_ohm = 300.0;
        z_mix15_ohm = 300.0;
        #(WINDOW * STEP);
        spectrum();
        check(dut.pole == 0.0, $sformatf("no roll-off: IF pole coefficient %0g, want 0", dut.pole));
        check_near(db20(amplitude(power[5]) / e_gain_v / H_IN), 15.5630, TOL_GAIN_DB,
                   "gain at 5 MHz, flat at 300 ohm (dB)");
        z_mix10_ohm = 447.2135955;
        z_mix15_ohm = 400.0;

        // IIP3: tones at LO+10 and LO+15 MHz, -30 dBm each, the IM3 at 5 MHz
        tone1_v  = e_tone_v;
        tone1_hz = 10e6;
        tone2_v  = e_tone_v;
        tone2_hz = 15e6;
        #(WINDOW * STEP);
        spectrum();
        im3_v = amplitude(power[5]) / gain_emf;
        check_near(dbm($sqrt(e_tone_v ** 3 / im3_v)), 6.9897, TOL_IIP3_DB, "IIP3 of the cascade (dBm)");

        a_mix_a = 1e3;
        #(WINDOW * STEP);
        spectrum();
        im3_v = amplitude(power[5]) / gain_emf;
        check_near(dbm($sqrt(e_tone_v ** 3 / im3_v)), 10.0, TOL_IIP3_DB, "IIP3 of the LNA alone (dBm)");
        a_mix_a = 20e-3;

        a_lna_v = 1e3;
        #(WINDOW * STEP);
        spectrum();
        im3_v = amplitude(power[5]) / gain_emf;
        check_near(dbm($sqrt(e_tone_v ** 3 / im3_v)), 10.0, TOL_IIP3_DB, "IIP3 of the mixer stage alone (dBm)");
        a_lna_v = 2.0;

        // noise factor, equation and seeded noise
        tone1_v  = 0.0;
        tone2_v  = 0.0;
        noise_en = 1'b1;
        check_equation(dut.noise_factor, 10.0, "noise factor from F_lna and S_mix");
        #(WINDOW * STEP);
        noise_spectrum(300, psd);
        check_near(10.0 * $log10(psd / (2.0 * gain_emf ** 2 * four_ktrs)), 10.0, TOL_NF_DB,
                   "NF from the seeded noise, DSB (dB)");

        // the same seed gives the same noise, another seed other noise
        // The IF pole still holds the earlier noise for some 20 steps, so the first 100 are skipped.
        noise_en = 1'b0;
        #(STEP);
        noise_en = 1'b1;
        for (n = 0; n < WINDOW; n++) begin #(STEP); noise[n] = v_if; end
        noise_en = 1'b0;
        #(STEP);
        noise_en = 1'b1;
        count_differing(100);
        check(differing == 0, $sformatf("the same seed repeats the noise (%0d samples differ)", differing));
        noise_en = 1'b0;
        seed = 2;
        #(STEP);
        noise_en = 1'b1;
        count_differing(100);
        check(differing > WINDOW / 2, $sformatf("another seed gives other noise (%0d samples differ)", differing));
        noise_en = 1'b0;
        seed = 1;

        // EN low mutes at once, between steps
        tone1_v  = e_gain_v;
        tone1_hz = 5e6;
        #(100 * STEP + STEP * 0.3);
        check(v_if != 0.0 && READY === 1'b1 && SETTLED === 1'b1, "awake with the tone before EN falls");
        EN = 1'b0;
        #0.001;
        check(v_if == 0.0 && READY === 1'b0 && SETTLED === 1'b0, "EN low: IF zero, READY and SETTLED low at once");
        #(STEP * 0.7 - 0.001);
        check_asleep(100, "EN low after a wake-up");

        // a short EN pulse wakes nothing, the next wake-up counts from its own EN
        settled_edges = 0;
        ready_edges   = 0;
        EN = 1'b1;
        #(100 * STEP);
        EN = 1'b0;
        check_asleep(1000, "after a 0.2 us EN pulse");
        check(settled_edges == 0 && ready_edges == 0,
              $sformatf("a 0.2 us EN pulse raises neither SETTLED nor READY (%0d, %0d)",
                        settled_edges, ready_edges));
        EN   = 1'b1;
        t_en = $realtime;
        #(600 * STEP);
        check_near((t_settled - t_en) * UNIT * 1e6, 0.4, 1e-6, "SETTLED after the second EN (us)");
        check_near((t_ready - t_en) * UNIT * 1e6, 1.0, 1e-6, "READY after the second EN (us)");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
