// -----------------------------------------------------------------------------
// ilorcn_model_run.sv   Sign-off run of the ILO-RCN model
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module ilorcn_model_run;
    // A 2 ns step costs 0.0014 dB of gain at 5 MHz (IF pole at 20 MHz) and halves the run.
    localparam real DT     = 2e-9;           // model time step (s)
    localparam real UNIT   = 1e-9;           // seconds per time unit
    localparam real STEP   = DT / UNIT;
    localparam real PI     = 3.141592653589793;
    localparam real K_B    = 1.380649e-23;
    localparam real RS     = 50.0;
    localparam real F_IF   = 5e6;
    localparam int  SETTLE = 500;            // samples before each window
    localparam int  NOISE_WINDOWS = 300;
    localparam int  NAMES  = 12;

    // Parameter file
    string names [0:NAMES-1] = '{"g_n_s", "h_in", "a_lna_v", "z_mix10_ohm", "z_mix15_ohm",
                                 "a_mix_a", "f_lna", "s_mix_a2hz", "temp_c", "t_wake_s",
                                 "t_ready_s", "seed"};
    real   values [0:NAMES-1];
    int    seen   [0:NAMES-1];

    // block values
    real g_n_s, h_in, a_lna_v, z_mix10_ohm, z_mix15_ohm, a_mix_a, f_lna, s_mix_a2hz, temp_c;
    real t_wake_s, t_ready_s;
    int  seed;

    real  e_re = 0.0, e_im = 0.0;
    logic EN = 1'b0, noise_en = 1'b0;

    wire real  v_if;
    wire logic READY, SETTLED;

    ilorcn_model #(.DT(DT)) model (
        .g_n_s(g_n_s), .a_lna_v(a_lna_v), .z_mix10_ohm(z_mix10_ohm), .z_mix15_ohm(z_mix15_ohm),
        .a_mix_a(a_mix_a), .f_lna(f_lna), .s_mix_a2hz(s_mix_a2hz), .temp_c(temp_c),
        .t_wake_s(t_wake_s), .t_ready_s(t_ready_s), .seed(seed),
        .e_re(e_re), .e_im(e_im), .EN(EN), .noise_en(noise_en),
        .v_if(v_if), .READY(READY), .SETTLED(SETTLED));

    // ------------------------------------------------------------------------
    // Parameter file: lines "name = value", '#' comments
    // ------------------------------------------------------------------------
    function automatic string trim(input string text);
        int first, last;
        first = 0;
        last  = text.len() - 1;
        while (first <= last && (text[first] == " " || text[first] == "\t")) first++;
        while (last >= first && (text[last] == " " || text[last] == "\t" ||
                                 text[last] == "\n" || text[last] == "\r")) last--;
        if (first > last) return "";
        return text.substr(first, last);
    endfunction

    function automatic bit is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    // [+-] digits [. digits] [e [+-] digits], at least one mantissa digit, nothing else
    function automatic bit is_number(input string text);
        int i, digits;
        i = 0;
        digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            digits = 0;
            while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
            if (digits == 0) return 0;
        end
        return i == text.len();
    endfunction

    function automatic bit is_integer(input string text);
        int i;
        if (text.len() == 0) return 0;
        for (i = 0; i < text.len(); i++)
            if (!is_digit(text[i]) && !(i == 0 && text[i] == "-")) return 0;
        return is_digit(text[text.len() - 1]);
    endfunction

    task automatic read_params;
        string path, line, name, value;
        int    fd, number, index, cut, equals, k;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "no parameter file: run with +params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "%s: cannot be opened", path);
        number = 0;
        while ($fgets(line, fd) > 0) begin
            number++;

            // comment and blanks
            cut = -1;
            for (k = 0; k < line.len() && cut < 0; k++) if (line[k] == "#") cut = k;
            if (cut == 0) line = "";
            else if (cut > 0) line = line.substr(0, cut - 1);
            line = trim(line);
            if (line.len() == 0) continue;

            // name = value
            equals = 0;
            for (k = 0; k < line.len(); k++) if (line[k] == "=") begin cut = k; equals++; end
            if (equals != 1 || cut == 0 || cut == line.len() - 1)
                $fatal(1, "%s:%0d: not a line 'name = value': %s", path, number, line);
            name  = trim(line.substr(0, cut - 1));
            value = trim(line.substr(cut + 1, line.len() - 1));
            index = -1;
            for (k = 0; k < NAMES; k++) if (names[k] == name) index = k;
            if (index < 0)
                $fatal(1, "%s:%0d: unknown name '%s'", path, number, name);
            if (seen[index] != 0)
                $fatal(1, "%s:%0d: '%s' given again (first on line %0d)", path, number, name, seen[index]);
            if (name == "seed" ? !is_integer(value) : !is_number(value))
                $fatal(1, "%s:%0d: '%s' is not a number for %s", path, number, value, name);
            seen[index]   = number;
            values[index] = name == "seed" ? value.atoi() : value.atoreal();
        end
        $fclose(fd);

        for (k = 0; k < NAMES; k++)
            if (seen[k] == 0) $fatal(1, "%s: '%s' is missing", path, names[k]);

        g_n_s       = values[0];
        h_in        = values[1];
        a_lna_v     = values[2];
        z_mix10_ohm = values[3];
        z_mix15_ohm = values[4];
        a_mix_a     = values[5];
        f_lna       = values[6];
        s_mix_a2hz  = values[7];
        temp_c      = values[8];
        t_wake_s    = values[9];
        t_ready_s   = values[10];
        seed        = $rtoi(values[11]);

        // values the model cannot take
        for (k = 0; k < 6; k++)
            if (values[k] <= 0.0) $fatal(1, "%s: %s must be positive", path, names[k]);
        if (f_lna < 1.0 || s_mix_a2hz < 0.0 || temp_c <= -273.15)
            $fatal(1, "%s: f_lna below 1, s_mix_a2hz negative or temp_c below absolute zero", path);
        if (t_wake_s <= 0.0 || t_ready_s <= 0.0)
            $fatal(1, "%s: t_wake_s and t_ready_s must be positive", path);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus and spectrum
    // ------------------------------------------------------------------------
    `include "ilorcn_model_bench.svh"

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    realtime t_en, t_settled, t_ready;
    always @(posedge SETTLED) t_settled = $realtime;
    always @(posedge READY)   t_ready   = $realtime;

    initial begin
        real e_gain_v, e_tone_v, gain_emf, gain_db, gain_eq_db, im3_emf_v, iip3_dbm, iip3_eq_dbm;
        real z_if_ohm, roll_off, temp_k, four_ktrs, nf_db, nf_sim_db, noise_psd;
        real wake [];
        real v_end, t_wake_if;
        int  samples, n, k;

        read_params();
        e_gain_v = $sqrt(8.0 * RS * 1e-7);   // -40 dBm
        e_tone_v = $sqrt(8.0 * RS * 1e-6);   // -30 dBm
        temp_k    = temp_c + 273.15;
        four_ktrs = 4.0 * K_B * temp_k * RS;
        t_settled = 0.0;
        t_ready   = 0.0;

        // wake-up: the tone at the LO (a constant envelope), EN rising after 100 ns
        tone1_v = e_gain_v;
        #(STEP / 2 + 100);
        EN   = 1'b1;
        t_en = $realtime;
        samples = $rtoi(((t_ready_s > 3.0 * t_wake_s ? t_ready_s : 3.0 * t_wake_s) + 200e-9) / DT);
        wake = new[samples];
        for (n = 0; n < samples; n++) begin
            #(STEP);
            wake[n] = v_if;
        end
        if (t_settled == 0.0 || t_ready == 0.0) $fatal(1, "SETTLED or READY did not rise");
        v_end = wake[samples - 1];
        k = samples;
        while (k > 0 && wake[k - 1] / v_end >= 0.99 && wake[k - 1] / v_end <= 1.01) k--;
        t_wake_if = ((k + 1) * STEP - STEP / 2) * UNIT;     // the model step of sample k
        if (t_wake_if < t_wake_s || t_wake_if > t_wake_s + DT)
            $fatal(1, "the IF gain is within 1%% %0.4f us after EN, SETTLED rises at %0.4f us",
                   t_wake_if * 1e6, (t_settled - t_en) * UNIT * 1e6);

        // gain: one tone at LO+5 MHz, -40 dBm
        tone1_hz = F_IF;
        #(SETTLE * STEP);
        spectrum();
        gain_emf = amplitude(power[5]) / e_gain_v;
        gain_db  = 20.0 * $log10(gain_emf / h_in);

        // IIP3: two tones at LO+10 and LO+15 MHz, -30 dBm each, the IM3 at 5 MHz
        tone1_v  = e_tone_v;
        tone1_hz = 10e6;
        tone2_v  = e_tone_v;
        tone2_hz = 15e6;
        #(SETTLE * STEP);
        spectrum();
        im3_emf_v = amplitude(power[5]) / gain_emf;
        iip3_dbm  = dbm($sqrt(e_tone_v ** 3 / im3_emf_v));

        // noise: no input, the seeded EMF noise, 3 to 7 MHz over 1 us windows
        tone1_v  = 0.0;
        tone2_v  = 0.0;
        noise_en = 1'b1;
        #(SETTLE * STEP);
        noise_spectrum(NOISE_WINDOWS, noise_psd);
        // The source noise reaches the IF from both sidebands, hence the 2 (DSB).
        nf_sim_db = 10.0 * $log10(noise_psd / (2.0 * gain_emf ** 2 * four_ktrs));

        // equations
        roll_off    = (1.0 / z_mix15_ohm ** 2 - 1.0 / z_mix10_ohm ** 2) / (15e6 ** 2 - 10e6 ** 2);
        roll_off    = roll_off > 0.0 ? roll_off : 0.0;
        z_if_ohm    = 1.0 / $sqrt(1.0 / z_mix10_ohm ** 2 + roll_off * (F_IF ** 2 - 10e6 ** 2));
        gain_eq_db  = 20.0 * $log10(g_n_s * z_if_ohm / h_in);
        iip3_eq_dbm = dbm(1.0 / $sqrt(1.0 / a_lna_v ** 2 + (g_n_s / a_mix_a) ** 2));
        nf_db       = 10.0 * $log10(f_lna + s_mix_a2hz / (four_ktrs * g_n_s ** 2));

        $display("gain_db = %0.4f", gain_db);
        $display("gain_eq_db = %0.4f", gain_eq_db);
        $display("iip3_dbm = %0.4f", iip3_dbm);
        $display("iip3_eq_dbm = %0.4f", iip3_eq_dbm);
        $display("nf_db = %0.4f", nf_db);
        $display("nf_sim_db = %0.4f", nf_sim_db);
        $display("t_wake_us = %0.4f", (t_settled - t_en) * UNIT * 1e6);
        $display("t_wake_if_us = %0.4f", t_wake_if * 1e6);
        $display("t_ready_us = %0.4f", (t_ready - t_en) * UNIT * 1e6);
        $finish;
    end
endmodule
