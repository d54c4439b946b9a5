// ============================================================================
// biquad_model.sv  --  real-number model of the trimmed biquad
// ============================================================================

`timescale 1ns / 1ps

module biquad_model #(
    parameter string PARAMS = "model.params",
    parameter int    SEED   = 1
) (
    input  real         iin_ua,
    input  logic [31:0] select,
    input  logic        sample,
    input  logic        strobe,
    input  real         f0_scale,
    input  real         offset_mv,
    output logic        decision,
    output real         bp_v
);

    localparam int  CODES      = 32;
    localparam real STEP_NS    = 0.1;
    localparam real PI         = 3.14159265358979;
    localparam real LEAD_POLE  = 1e-9;
    localparam real LATCH_NS   = 5.0;
    localparam int  FIT_ROUNDS = 60;

    // ------------------------------------------------------------ parameters
    string keys[$];
    real   values[$];

    real omega_a    [CODES];
    real omega_b    [CODES];
    real tau_h      [CODES];
    real gain_v     [CODES];
    real lock_zero  [CODES];
    real lock_pole  [CODES];
    real lock_gain_v[CODES];
    real isat_ua;
    real offset_file_mv;
    real noise_v;
    real noise_rho;
    real sample_delay_ns;
    real strobe_delay_ns;

    function automatic real value(input string key);
        for (int i = 0; i < keys.size(); i++)
            if (keys[i] == key)
                return values[i];
        $fatal(1, "%s: no key %s", PARAMS, key);
        return 0.0;
    endfunction

    // One `key value` pair a line; # starts a comment. Anything else fails.
    task automatic read_params();
        int    channel;
        int    number;
        int    count;
        string line;
        string key;
        string rest;
        real   number_value;

        channel = $fopen(PARAMS, "r");
        if (channel == 0)
            $fatal(1, "cannot open %s", PARAMS);
        number = 0;
        while ($fgets(line, channel) > 0) begin
            number++;
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
                line = line.substr(0, line.len() - 2);
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            key  = "";
            rest = "";
            count = $sscanf(line, "%s %s", key, rest);
            if (count <= 0 || key == "")
                continue;
            if (count != 2 || !is_number(rest))
                $fatal(1, "%s line %0d: '%s' is not a key and a number", PARAMS, number, line);
            void'($sscanf(rest, "%f", number_value));
            keys.push_back(key);
            values.push_back(number_value);
        end
        $fclose(channel);
    endtask

    function automatic bit is_number(input string text);
        bit digits;
        digits = 0;
        for (int i = 0; i < text.len(); i++) begin
            if (text[i] >= "0" && text[i] <= "9")
                digits = 1;
            else if (!(text[i] == "+" || text[i] == "-" || text[i] == "." || text[i] == "e" || text[i] == "E"))
                return 0;
        end
        return digits;
    endfunction

    // ------------------------------------------------------------ small-signal core
    // e / u of the loop equation, e (1 + wa/s + s H / wb) = u with
    // H = 1 / (1 + s th): wa = w0 Q0 and wb = w0 / Q0.
    task automatic core_response(input real omega, input real wa, input real wb, input real th,
                                 output real re, output real im);
        real lag;
        real d_re;
        real d_im;
        real norm;
        lag  = 1.0 + omega * omega * th * th;
        d_re = 1.0 + omega * omega * th / (wb * lag);
        d_im = -wa / omega + omega / (wb * lag);
        norm = d_re * d_re + d_im * d_im;
        re   = d_re / norm;
        im   = -d_im / norm;
    endtask

    function automatic real core_magnitude(input real omega, input real wa, input real wb, input real th);
        real lag;
        real d_re;
        real d_im;
        lag  = 1.0 + omega * omega * th * th;
        d_re = 1.0 + omega * omega * th / (wb * lag);
        d_im = -wa / omega + omega / (wb * lag);
        return 1.0 / $sqrt(d_re * d_re + d_im * d_im);
    endfunction

    // Peak, -3 dB points and Q of the core, as measure::bandpass reads them:
    // a log grid around w_guess, golden section on the peak, bisection on
    // each -3 dB point.
    task automatic core_peak(input real w_guess, input real wa, input real wb, input real th,
                             output real w_peak, output real q, output real peak);
        real low;
        real high;
        real a;
        real b;
        real c;
        real d;
        real best;
        real level;
        real w_low;
        real w_high;
        real golden;
        int  best_index;

        best = 0.0;
        best_index = 0;
        for (int i = 0; i <= 400; i++) begin
            a = w_guess * $exp($ln(5.0) * (i - 200) / 200.0);
            if (core_magnitude(a, wa, wb, th) > best) begin
                best = core_magnitude(a, wa, wb, th);
                best_index = i;
            end
        end
        if (best_index == 0 || best_index == 400)
            $fatal(1, "%s: model peak beyond a factor of 5 from %g rad/s", PARAMS, w_guess);

        golden = ($sqrt(5.0) - 1.0) / 2.0;
        low  = $ln(w_guess) + $ln(5.0) * (best_index - 201) / 200.0;
        high = $ln(w_guess) + $ln(5.0) * (best_index - 199) / 200.0;
        for (int i = 0; i < FIT_ROUNDS; i++) begin
            c = high - golden * (high - low);
            d = low + golden * (high - low);
            if (core_magnitude($exp(c), wa, wb, th) > core_magnitude($exp(d), wa, wb, th))
                high = d;
            else
                low = c;
        end
        w_peak = $exp(0.5 * (low + high));
        peak   = core_magnitude(w_peak, wa, wb, th);
        level  = peak / $sqrt(2.0);

        a = w_peak / 20.0;
        b = w_peak;
        for (int i = 0; i < FIT_ROUNDS; i++) begin
            c = $sqrt(a * b);
            if (core_magnitude(c, wa, wb, th) < level) a = c; else b = c;
        end
        w_low = $sqrt(a * b);

        a = w_peak;
        b = w_peak * 20.0;
        for (int i = 0; i < FIT_ROUNDS; i++) begin
            c = $sqrt(a * b);
            if (core_magnitude(c, wa, wb, th) > level) a = c; else b = c;
        end
        w_high = $sqrt(a * b);

        q = w_peak / (w_high - w_low);
    endtask

    // ------------------------------------------------------------ fit per code
    // w0 and Q0 of the loop are moved until the core's own peak and Q are the
    // measured ones; the lag H is taken from its measured phase at f0.
    task automatic fit_code(input int code);
        string suffix;
        real   f0_hz;
        real   q_target;
        real   w0;
        real   q0;
        real   w_peak;
        real   q;
        real   peak;
        real   lag_deg;
        real   lock_omega;
        real   re;
        real   im;
        real   phase;
        real   network;
        bit    converged;

        suffix   = $sformatf("_%0d", code);
        f0_hz    = value({"f0_khz", suffix}) * 1e3;
        q_target = value({"q", suffix});
        lag_deg  = value({"hp_lag_deg", suffix});
        if (f0_hz <= 0.0 || q_target <= 0.1 || q_target > 10.0)
            $fatal(1, "%s: code %0d has f0 %g Hz and Q %g", PARAMS, code, f0_hz, q_target);
        if (lag_deg <= 0.0 || lag_deg >= 60.0)
            $fatal(1, "%s: code %0d has a high-pass lag of %g degrees", PARAMS, code, lag_deg);
        tau_h[code] = $tan(lag_deg * PI / 180.0) / (2.0 * PI * f0_hz);

        w0 = 2.0 * PI * f0_hz;
        q0 = q_target;
        converged = 0;
        for (int round = 0; round < 10 * FIT_ROUNDS && !converged; round++) begin
            core_peak(w0, w0 * q0, w0 / q0, tau_h[code], w_peak, q, peak);
            w0 = w0 * 2.0 * PI * f0_hz / w_peak;
            q0 = q0 * q_target / q;
            converged = $abs(w_peak / (2.0 * PI * f0_hz) - 1.0) < 1e-7 && $abs(q / q_target - 1.0) < 1e-7;
        end
        if (!converged)
            $fatal(1, "%s: code %0d does not fit f0 %g Hz and Q %g", PARAMS, code, f0_hz, q_target);
        omega_a[code] = w0 * q0;
        omega_b[code] = w0 / q0;
        core_peak(w0, omega_a[code], omega_b[code], tau_h[code], w_peak, q, peak);
        gain_v[code] = value({"gain_kohm", suffix}) * 1e-3 / peak;

        // The cp network turns the core's phase at the lock point to zero:
        // a lag where the core leads, else a lead with a 1 ns pole, which
        // also stands in for a lag too short for the time step.
        lock_omega = 2.0 * PI * value({"lock_khz", suffix}) * 1e3;
        core_response(lock_omega, omega_a[code], omega_b[code], tau_h[code], re, im);
        phase = $atan2(im, re);
        if ($abs(phase) > 80.0 * PI / 180.0)
            $fatal(1, "%s: code %0d locks %g degrees off the core's phase", PARAMS, code, phase * 180.0 / PI);
        if ($tan(phase) / lock_omega > LEAD_POLE) begin
            lock_zero[code] = 0.0;
            lock_pole[code] = $tan(phase) / lock_omega;
        end else begin
            lock_pole[code] = LEAD_POLE;
            lock_zero[code] = $tan(-phase + $atan(lock_omega * LEAD_POLE)) / lock_omega;
        end
        network = $sqrt((1.0 + (lock_omega * lock_zero[code]) ** 2) / (1.0 + (lock_omega * lock_pole[code]) ** 2));
        lock_gain_v[code] = value({"lock_gain_kohm", suffix}) * 1e-3 / (network * $sqrt(re * re + im * im));
    endtask

    // Describing-function gain of isat tanh(x / isat) at amplitude a.
    function automatic real compression(input real amplitude, input real isat);
        real sum;
        real theta;
        sum = 0.0;
        for (int i = 0; i < 256; i++) begin
            theta = 2.0 * PI * (i + 0.5) / 256.0;
            sum += isat * $tanh(amplitude * $sin(theta) / isat) * $sin(theta);
        end
        return 2.0 * sum / (256.0 * amplitude);
    endfunction

    // isat from the band-pass amplitude at a small and a large tone
    task automatic fit_compression();
        real small_ua;
        real large_ua;
        real ratio;
        real low;
        real high;
        real middle;

        small_ua = value("tone_small_ua");
        large_ua = value("tone_large_ua");
        if (small_ua <= 0.0 || large_ua <= small_ua)
            $fatal(1, "%s: tone amplitudes %g and %g uA", PARAMS, small_ua, large_ua);
        ratio = (value("bp_large_mv") / large_ua) / (value("bp_small_mv") / small_ua);
        low  = $ln(1.0);
        high = $ln(1e5);
        if (ratio >= compression(large_ua, 1e5) / compression(small_ua, 1e5)) begin
            isat_ua = 1e5;
        end else if (ratio <= compression(large_ua, 1.0) / compression(small_ua, 1.0)) begin
            $fatal(1, "%s: band-pass gain falls by %g between the tones", PARAMS, ratio);
        end else begin
            for (int i = 0; i < FIT_ROUNDS; i++) begin
                middle = 0.5 * (low + high);
                if (compression(large_ua, $exp(middle)) / compression(small_ua, $exp(middle)) > ratio)
                    high = middle;
                else
                    low = middle;
            end
            isat_ua = $exp(0.5 * (low + high));
        end
    endtask

    // Model's own f0, Q and band-pass gain at one code, for the benches
    task automatic code_figures(input int code, output real f0_khz, output real q, output real gain_kohm);
        real wa;
        real wb;
        real w_peak;
        real peak;
        wa = omega_a[code] * f0_scale;
        wb = omega_b[code] * f0_scale;
        core_peak($sqrt(wa * wb), wa, wb, tau_h[code] / f0_scale, w_peak, q, peak);
        f0_khz    = w_peak / (2.0 * PI) / 1e3;
        gain_kohm = peak * gain_v[code] * 1e3;
    endtask

    initial begin
        read_params();
        for (int code = 0; code < CODES; code++)
            fit_code(code);
        fit_compression();
        offset_file_mv  = value("comp_offset_mv");
        noise_v         = value("cpcn_noise_uv") * 1e-6;
        noise_rho       = value("cpcn_noise_rho");
        sample_delay_ns = value("sample_delay_ns");
        strobe_delay_ns = value("strobe_delay_ns");
        if (noise_v < 0.0 || sample_delay_ns < 0.0 || strobe_delay_ns < 0.0)
            $fatal(1, "%s: negative noise or delay", PARAMS);
        if (noise_rho < -1.0 || noise_rho > 1.0)
            $fatal(1, "%s: noise correlation %g outside -1 to 1", PARAMS, noise_rho);
    end

    // ------------------------------------------------------------ state equations
    // lp and hp are the feedback currents of the two conveyors, referred to
    // the input; w is the high-pass current before its lag; c is the state of
    // the cp network.
    real u;
    real e;
    real lp;
    real w;
    real c;
    real cpcn_v;
    real wa;
    real wb;
    real th;
    real dt;
    int  code;
    int  seed = SEED;

    initial begin
        lp     = 0.0;
        w      = 0.0;
        c      = 0.0;
        e      = 0.0;
        bp_v   = 0.0;
        cpcn_v = 0.0;
        dt     = STEP_NS * 1e-9;
    end

    // The state rests until the trim code is known.
    always #(STEP_NS) if (!$isunknown(select)) begin
        code = $clog2(select);
        if (select != (32'd1 << code))
            $fatal(1, "select %h is not one-hot", select);
        wa = omega_a[code] * f0_scale;
        wb = omega_b[code] * f0_scale;
        th = tau_h[code] / f0_scale;

        u = isat_ua * $tanh(iin_ua / isat_ua);
        e = (wb * th * (u - lp) + w) / (wb * th + 1.0);

        bp_v   = gain_v[code] * e;
        cpcn_v = lock_gain_v[code] * (c + lock_zero[code] * (e - c) / lock_pole[code]);

        lp += dt * wa * e;
        w  += dt * (e - w) / th;
        c  += dt * (e - c) / (lock_pole[code] / f0_scale);
    end

    // ------------------------------------------------------------ comparator
    // Correlated double sampling: cp - cn is held at the falling crossing and
    // the StrongARM decides on its change up to the strobe. The noise at the
    // strobe keeps the measured correlation with the held noise, so the
    // change carries only the share that the double sampling leaves.
    real held_v;
    real held_noise_v;
    real difference_v;

    function automatic real noise_draw();
        return noise_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    initial decision = 1'b0;

    always @(negedge sample) begin
        #(sample_delay_ns);
        held_noise_v = noise_draw();
        held_v = cpcn_v + held_noise_v;
    end

    always @(posedge strobe) begin
        #(strobe_delay_ns);
        difference_v = cpcn_v + noise_rho * held_noise_v + $sqrt(1.0 - noise_rho * noise_rho) * noise_draw() - held_v;
        decision <= #(LATCH_NS) difference_v * 1e3 > offset_file_mv + offset_mv;
    end

endmodule
