// -----------------------------------------------------------------------------
// ilorcn_seq_cosim.sv   d_cosim wrapper of the wake-up sequencer
// -----------------------------------------------------------------------------
`timescale 1ns/10ps

module ilorcn_seq_cosim (
    input  wire [5:0] din,
    output wire [2:0] dout
);
    // Bit order
    // One input and one output vector fix the port order that ngspice sees. d_cosim maps the
    // first node of a bridge list to the most significant bit, so cells/ilorcn_seq_cosim.spice
    // lists EN CLK FCN3 FCN2 FCN1 FCN0 for din and PD FC READY for dout.
    ilorcn_seq u_seq (
        .EN   (din[5]),
        .CLK  (din[4]),
        .FCN  (din[3:0]),
        .PD   (dout[2]),
        .FC   (dout[1]),
        .READY(dout[0])
    );
endmodule
