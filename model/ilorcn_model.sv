// -----------------------------------------------------------------------------
// ilorcn_model.sv   Timed real-number model of the ILO-RCN front-end
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module ilorcn_model #(
    parameter real DT = 1e-9                 // time step (s)
) (
    // block values, held for the run
    input  real  g_n_s,
    input  real  a_lna_v,
    input  real  z_mix10_ohm,
    input  real  z_mix15_ohm,
    input  real  a_mix_a,
    input  real  f_lna,
    input  real  s_mix_a2hz,
    input  real  temp_c,
    input  real  t_wake_s,
    input  real  t_ready_s,
    input  int   seed,

    // source EMF envelope about the LO, and the IF
    input  real  e_re,
    input  real  e_im,
    input  logic EN,
    input  logic noise_en,
    output real  v_if,
    output logic READY,
    output logic SETTLED
);
    localparam real UNIT = 1e-9;             // seconds per time unit
    localparam real PI   = 3.141592653589793;
    localparam real K_B  = 1.380649e-23;
    localparam real RS   = 50.0;
    localparam real F10  = 10e6;
    localparam real F15  = 15e6;

    real    slope, roll_off, z0_ohm, f_pole_hz, pole;
    real    temp_k, noise_factor, noise_sigma_v;
    real    tau_wake_s, t_en_s;
    real    e_in_re, e_in_im, e_sq, i_sq, lna, i_re, i_im, mixer, v_re, v_im;
    real    y_re, y_im, gate;
    logic   awake;
    integer noise_state;

    initial begin
        y_re    = 0.0;
        y_im    = 0.0;
        awake   = 1'b0;
        v_if    = 0.0;
        READY   = 1'b0;
        SETTLED = 1'b0;
    end

    // IF pole through both points: 1/|Z(f)|^2 = (1 + (f/fp)^2) / Z0^2
    // A pair that does not fall with frequency is taken as flat at Z10 (fp infinite, pole 0).
    assign slope     = (1.0 / z_mix15_ohm**2 - 1.0 / z_mix10_ohm**2) / (F15**2 - F10**2);
    assign roll_off  = slope > 0.0 ? slope : 0.0;
    assign z0_ohm    = 1.0 / $sqrt(1.0 / z_mix10_ohm**2 - roll_off * F10**2);
    assign f_pole_hz = 1.0 / (z0_ohm * $sqrt(roll_off));
    assign pole      = $exp(-2.0 * PI * f_pole_hz * DT);

    // Noise factor, Friis in current at D
    // The EMF noise has the one-sided PSD 4kT*Rs*F at every RF frequency, so each envelope
    // component carries 4kT*Rs*F/DT and the IF takes it from both sidebands (a DSB figure).
    assign temp_k        = temp_c + 273.15;
    assign noise_factor  = f_lna + s_mix_a2hz / (4.0 * K_B * temp_k * RS * g_n_s**2);
    assign noise_sigma_v = $sqrt(4.0 * K_B * temp_k * RS * noise_factor / DT);

    // Wake-up gate, within 1% from t_wake on
    assign tau_wake_s = t_wake_s / $ln(100.0);

    // Every rise of noise_en restarts the noise from the seed.
    always @(posedge noise_en) noise_state = seed;

    // Wake-up timers
    always @(posedge EN) begin : wake
        t_en_s = $realtime * UNIT;
        awake  = 1'b1;
        fork
            #(t_wake_s / UNIT)  SETTLED = 1'b1;
            #(t_ready_s / UNIT) READY   = 1'b1;
        join
    end

    // Power-down at once
    always @(negedge EN) begin
        disable wake;
        awake   = 1'b0;
        SETTLED = 1'b0;
        READY   = 1'b0;
        v_if    = 0.0;
    end

    // Time step
    always #(DT / UNIT) begin
        // source EMF and its noise
        e_in_re = e_re;
        e_in_im = e_im;
        if (noise_en === 1'b1) begin
            e_in_re += noise_sigma_v * $dist_normal(noise_state, 0, 1000000) * 1e-6;
            e_in_im += noise_sigma_v * $dist_normal(noise_state, 0, 1000000) * 1e-6;
        end

        // LNA
        e_sq = e_in_re * e_in_re + e_in_im * e_in_im;
        lna  = g_n_s * (1.0 - e_sq / a_lna_v**2);
        i_re = lna * e_in_re;
        i_im = lna * e_in_im;

        // mixer
        i_sq  = i_re * i_re + i_im * i_im;
        mixer = z0_ohm * (1.0 - i_sq / a_mix_a**2);
        v_re  = mixer * i_re;
        v_im  = mixer * i_im;

        // IF pole, exact for the input held over each step
        y_re = pole * y_re + (1.0 - pole) * v_re;
        y_im = pole * y_im + (1.0 - pole) * v_im;

        // gated IF
        gate = awake ? 1.0 - $exp(-($realtime * UNIT - t_en_s) / tau_wake_s) : 0.0;
        v_if = gate * y_re;
    end
endmodule
