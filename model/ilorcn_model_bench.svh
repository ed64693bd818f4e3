// -----------------------------------------------------------------------------
// ilorcn_model_bench.svh   Stimulus and spectrum of the model's benches
// -----------------------------------------------------------------------------
// Included in a bench module that declares STEP, UNIT, PI, RS, e_re, e_im and v_if.

localparam int WINDOW = $rtoi(1e-6 / (STEP * UNIT) + 0.5);   // 1 us, so every 1 MHz falls on a bin

// up to two tones about the LO: EMF amplitude (V) and offset (Hz)
real tone1_v = 0.0, tone1_hz = 0.0, tone2_v = 0.0, tone2_hz = 0.0;

// The EMF changes half a step before each model step, and the IF is read half a step after.
initial begin
    real t;
    #(STEP / 2);
    forever begin
        t = ($realtime + STEP / 2) * UNIT;
        e_re = 0.0;
        e_im = 0.0;
        if (tone1_v != 0.0) begin
            e_re += tone1_v * $cos(2.0 * PI * tone1_hz * t);
            e_im += tone1_v * $sin(2.0 * PI * tone1_hz * t);
        end
        if (tone2_v != 0.0) begin
            e_re += tone2_v * $cos(2.0 * PI * tone2_hz * t);
            e_im += tone2_v * $sin(2.0 * PI * tone2_hz * t);
        end
        #(STEP);
    end
end

// Goertzel over one window: |X|^2 (V^2) at 3, 4, 5, 6 and 7 MHz
// Written out per bin because Icarus takes several times longer over an indexed array.
real power [3:7];
task spectrum;
    real c3, c4, c5, c6, c7, p3, p4, p5, p6, p7, q3, q4, q5, q6, q7, s;
    c3 = 2.0 * $cos(2.0 * PI * 3 / WINDOW);
    c4 = 2.0 * $cos(2.0 * PI * 4 / WINDOW);
    c5 = 2.0 * $cos(2.0 * PI * 5 / WINDOW);
    c6 = 2.0 * $cos(2.0 * PI * 6 / WINDOW);
    c7 = 2.0 * $cos(2.0 * PI * 7 / WINDOW);
    p3 = 0.0;  p4 = 0.0;  p5 = 0.0;  p6 = 0.0;  p7 = 0.0;
    q3 = 0.0;  q4 = 0.0;  q5 = 0.0;  q6 = 0.0;  q7 = 0.0;
    repeat (WINDOW) begin
        #(STEP);
        s = v_if + c3 * p3 - q3;  q3 = p3;  p3 = s;
        s = v_if + c4 * p4 - q4;  q4 = p4;  p4 = s;
        s = v_if + c5 * p5 - q5;  q5 = p5;  p5 = s;
        s = v_if + c6 * p6 - q6;  q6 = p6;  p6 = s;
        s = v_if + c7 * p7 - q7;  q7 = p7;  p7 = s;
    end
    power[3] = p3 * p3 + q3 * q3 - c3 * p3 * q3;
    power[4] = p4 * p4 + q4 * q4 - c4 * p4 * q4;
    power[5] = p5 * p5 + q5 * q5 - c5 * p5 * q5;
    power[6] = p6 * p6 + q6 * q6 - c6 * p6 * q6;
    power[7] = p7 * p7 + q7 * q7 - c7 * p7 * q7;
endtask

// One-sided PSD (V^2/Hz) of the IF from 3 to 7 MHz, over a number of windows
task noise_spectrum(input int windows, output real psd);
    psd = 0.0;
    repeat (windows) begin
        spectrum();
        for (int k = 3; k <= 7; k++) psd += 2.0 * STEP * UNIT / WINDOW * power[k];
    end
    psd /= windows * 5;
endtask

function automatic real amplitude(input real bin_power);
    return 2.0 * $sqrt(bin_power) / WINDOW;
endfunction

function automatic real dbm(input real emf_v);
    return 10.0 * $log10(emf_v ** 2 / (8.0 * RS) / 1e-3);
endfunction
