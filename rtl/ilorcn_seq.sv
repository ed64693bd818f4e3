// -----------------------------------------------------------------------------
// ilorcn_seq.sv   Wake-up sequencer of the ILO-RCN front-end
// -----------------------------------------------------------------------------

module ilorcn_seq #(
    parameter int FC_STEP = 2,  // fast-charge clocks per FCN step
    parameter int SETTLE  = 4   // clocks from FC falling to READY rising
) (
    input  logic       EN,
    input  logic       CLK,
    input  logic [3:0] FCN,
    output logic       PD,
    output logic       FC,
    output logic       READY
);
    localparam int FC_MAX = 16 * FC_STEP;
    localparam int CW     = $clog2(FC_MAX > SETTLE ? FC_MAX : SETTLE);

    logic          gclk;
    logic          sync1, sync2;
    logic          fc_q, rdy_q;
    logic [CW-1:0] cnt;
    logic          fc_done, settle_done;

    // Clock gate
    // A plain AND gate, so that no node in the sequencer moves on a CLK edge while EN is low (the
    // kit's latch clock gate toggles its own clock inverters). EN reaches it asynchronously, which
    // is safe: EN low resets every flop, and an edge that EN rising makes (at reset release, or a
    // runt) finds every flop but sync1 with D at its reset value, while sync2 resolves sync1 a
    // clock later. A counter preloaded from FCN on that edge would break this.
    sg13g2_and2_1 u_cg (.X(gclk), .A(CLK), .B(EN));

    // Count ends
    // cnt counts the edges after FC rises, then again from zero after FC falls.
    assign fc_done     = cnt >= CW'((FCN + 1) * FC_STEP - 1);
    assign settle_done = cnt >= CW'(SETTLE - 1);

    // Sequence
    always_ff @(posedge gclk or negedge EN) begin
        if (!EN) begin
            sync1 <= 1'b0;
            sync2 <= 1'b0;
            fc_q  <= 1'b0;
            rdy_q <= 1'b0;
            cnt   <= '0;
        end else begin
            sync1 <= 1'b1;
            sync2 <= sync1;
            if (!sync2) begin
                fc_q <= sync1;
            end else if (fc_q) begin
                fc_q <= !fc_done;
                cnt  <= fc_done ? '0 : cnt + 1'b1;
            end else if (!rdy_q) begin
                rdy_q <= settle_done;
                cnt   <= cnt + 1'b1;
            end
        end
    end

    // Outputs
    // FC and READY come straight from flops and PD from sync2 through one inverter, so none
    // can glitch. FCN is not synchronised and must be held static while EN is high.
    assign PD    = ~sync2;
    assign FC    = fc_q;
    assign READY = rdy_q;
endmodule
