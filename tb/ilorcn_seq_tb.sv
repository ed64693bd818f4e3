// -----------------------------------------------------------------------------
// ilorcn_seq_tb.sv   Self-checking testbench of the wake-up sequencer
// -----------------------------------------------------------------------------
`timescale 1ns/10ps

module ilorcn_seq_tb;
    localparam real T       = 50.0;  // 20 MHz CLK
    localparam int  FC_STEP = 2;
    localparam int  SETTLE  = 4;

    logic       EN, CLK = 1'b0, clk_run = 1'b1;  // EN unknown until 1 ns
    logic [3:0] FCN = 4'd0;
    wire        PD, FC, READY;
    int         passed = 0, failed = 0;

    // Device under test
    // The synthesised netlist is built with the default parameters, which FC_STEP and SETTLE
    // above must match.
`ifdef GATE_LEVEL
    ilorcn_seq dut (
`else
    ilorcn_seq #(.FC_STEP(FC_STEP), .SETTLE(SETTLE)) dut (
`endif
        .EN(EN), .CLK(CLK), .FCN(FCN), .PD(PD), .FC(FC), .READY(READY));

    // Clock
    always #(T / 2) if (clk_run) CLK = ~CLK;

    // Check count
    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // Outputs while EN is low
    // Each change is checked 1 ns later to let it propagate.
    int unknown_outputs = 0;
    always @(EN, PD, FC, READY) begin
        #1;
        if (EN === 1'b0 && (((^{PD, FC, READY}) === 1'bx) || {PD, FC, READY} !== 3'b100)) begin
            unknown_outputs++;
            $display("FAIL at %0t: EN low but PD FC READY = %b%b%b (unk %b)", $time, PD, FC, READY, ((^{PD, FC, READY}) === 1'bx));
        end
    end

    // Gated clock edges asleep
    int gclk_edges_asleep = 0;
    always @(posedge dut.gclk) if (EN === 1'b0 && $time > T) gclk_edges_asleep++;

    // Output edge times
    realtime t_en, t_pd, t_fc_rise, t_fc_fall, t_ready;
    int      n_pd, n_fc_rise, n_fc_fall, n_ready;
    always @(negedge PD)    if (EN) begin t_pd      = $realtime; n_pd++;      end
    always @(posedge FC)    if (EN) begin t_fc_rise = $realtime; n_fc_rise++; end
    always @(negedge FC)    if (EN) begin t_fc_fall = $realtime; n_fc_fall++; end
    always @(posedge READY) if (EN) begin t_ready   = $realtime; n_ready++;   end

    // One wake-up
    task automatic wake(input int fcn, input real phase);
        real n_fc, lo, hi;
        FCN = fcn[3:0];
        n_pd = 0; n_fc_rise = 0; n_fc_fall = 0; n_ready = 0;

        // EN rising phase ns after CLK
        @(posedge CLK);
        #(phase);
        EN = 1'b1;
        t_en = $realtime;
        #(2500);

        // Edges and times
        n_fc = (fcn + 1) * FC_STEP;
        check(n_pd == 1 && n_fc_rise == 1 && n_fc_fall == 1 && n_ready == 1,
              $sformatf("FCN=%0d phase=%0.1f: one edge each (PD %0d, FC %0d/%0d, READY %0d)",
                        fcn, phase, n_pd, n_fc_rise, n_fc_fall, n_ready));
        lo = t_pd - t_en; hi = 2 * T;
        check(lo > 0.0 && lo <= hi + 0.5,
              $sformatf("FCN=%0d phase=%0.1f: PD falls %0.1f ns after EN (0..%0.0f)", fcn, phase, lo, hi));
        check(t_fc_rise == t_pd,
              $sformatf("FCN=%0d phase=%0.1f: FC rises with PD falling", fcn, phase));
        check(t_fc_fall - t_fc_rise == n_fc * T,
              $sformatf("FCN=%0d phase=%0.1f: FC width %0.1f ns, want %0.1f", fcn, phase,
                        t_fc_fall - t_fc_rise, n_fc * T));
        check(t_ready - t_fc_fall == SETTLE * T,
              $sformatf("FCN=%0d phase=%0.1f: settle %0.1f ns, want %0.1f", fcn, phase,
                        t_ready - t_fc_fall, SETTLE * T));
        check(t_ready - t_en <= 2000.0,
              $sformatf("FCN=%0d phase=%0.1f: READY %0.1f ns after EN (max 2000)", fcn, phase,
                        t_ready - t_en));
        check(PD === 1'b0 && FC === 1'b0 && READY === 1'b1,
              $sformatf("FCN=%0d phase=%0.1f: awake state held", fcn, phase));

        // Back to sleep
        EN = 1'b0;
        #(3 * T);
        check(PD === 1'b1 && FC === 1'b0 && READY === 1'b0,
              $sformatf("FCN=%0d phase=%0.1f: back to sleep", fcn, phase));
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 10);

        // Sleep state from time 0
        // EN is left unknown until 1 ns with CLK running, because the asynchronous reset must
        // give the sleep state without a clock edge.
        #1 EN = 1'b0;
        #(10 * T);
        check(PD === 1'b1 && FC === 1'b0 && READY === 1'b0, "sleep state from time 0");

        // Wake-ups
        for (int f = 0; f < 16; f += 5) begin
            wake(f, 0.5);    // CLK high, so the gate passes an edge at once
            wake(f, 25.5);   // just after the falling edge, the longest synchroniser delay
            wake(f, 49.0);   // just before the next rising edge
        end
        wake(15, 0.1);
        wake(4, 12.0);

        // Reset with CLK stopped
        // CLK is stopped in the middle of fast-charge, once at each level.
        for (int lvl = 0; lvl < 2; lvl++) begin
            FCN = 4'd15;
            EN = 1'b1;
            #(10 * T);
            check(PD === 1'b0 && FC === 1'b1, "mid fast-charge before the stop");
            wait (CLK === lvl[0]);
            clk_run = 1'b0;
            #(T);
            EN = 1'b0;
            #(2);
            check(PD === 1'b1 && FC === 1'b0 && READY === 1'b0,
                  $sformatf("EN low resets with CLK stopped at %0d", lvl));
            #(5 * T);
            clk_run = 1'b1;
            #(4 * T);
        end

        // Short EN pulse
        // A pulse shorter than the synchroniser must leave the sleep state.
        @(posedge CLK); #(3);
        EN = 1'b1; #(30); EN = 1'b0;
        #(4 * T);
        check(PD === 1'b1 && FC === 1'b0 && READY === 1'b0, "short EN pulse ignored");

        // Closing lines
        check(gclk_edges_asleep == 0,
              $sformatf("no gated clock edge while EN low (%0d seen)", gclk_edges_asleep));
        check(unknown_outputs == 0,
              $sformatf("reset test: no X/Z or wrong output while EN low (%0d seen)", unknown_outputs));
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
