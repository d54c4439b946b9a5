// ============================================================================
// logic_tb.sv  --  self-checking bench of cal_search around the model
// ============================================================================

`timescale 1ns / 1ps

module logic_tb #(
    parameter real   F0_CODE0_HZ     = 1.28e6,
    parameter real   STEP_RATIO      = 0.9828,
    parameter real   GUARD_PCT       = 0.1,
    parameter real   GAIN_MIN_MV_PCT = 11.0
);

    // ------------------------------------------------------------------ timing
    localparam real TCLK_NS        = 125.0;
    localparam real TTONE_NS       = 1000.0;
    localparam real FIRST_EDGE     = 62.5;
    localparam real TONE_HZ        = 1.0e6;
    localparam real TONE_UA        = 10.0;
    localparam real SIGMA_MV       = 2.2;
    localparam int  MISSING_CLOCKS = 16;
    localparam int  UNTRIMMED      = 14;

    // From the first counted crossing: 7 more waiting periods, 5 trials of
    // 4 periods and the clock that takes the last decision.
    localparam int  SEARCH_CLOCKS  = 7 * 8 + 5 * 4 * 8 + 1;

    // ------------------------------------------------------------------ nets
    logic        clk = 1'b0;
    logic        rst_n;
    logic        tone_sync = 1'b0;
    logic        restart = 1'b0;
    logic        override_en = 1'b0;
    logic [4:0]  override_code = 5'd0;
    logic        decision;
    logic        sample;
    logic        strobe;
    logic [31:0] select;
    logic [4:0]  code;
    logic        done;
    logic        tone_missing;
    logic        at_code0;
    logic        at_code31;
    real         iin_ua = 0.0;
    real         f0_scale = 1.0;
    real         offset_mv = 0.0;
    real         bp_v;

    cal_search search (
        .clk           (clk),
        .rst_n         (rst_n),
        .tone_sync     (tone_sync),
        .decision      (decision),
        .restart       (restart),
        .override_en   (override_en),
        .override_code (override_code),
        .sample        (sample),
        .strobe        (strobe),
        .select        (select),
        .code          (code),
        .done          (done),
        .tone_missing  (tone_missing),
        .at_code0      (at_code0),
        .at_code31     (at_code31)
    );

    biquad_model #(.PARAMS("model.params")) model (
        .iin_ua    (iin_ua),
        .select    (select),
        .sample    (sample),
        .strobe    (strobe),
        .f0_scale  (f0_scale),
        .offset_mv (offset_mv),
        .decision  (decision),
        .bp_v      (bp_v)
    );

    // ------------------------------------------------------------------ clock and tone
    // The tone's rising zero crossing lies on every eighth rising clock edge.
    // The MCU raises tone_sync 1 ns after that edge and lowers it 1 ns after
    // the next. A request to stop or start the tone takes effect at a
    // crossing, so the tone always stops or starts at zero.
    int   edge_count = -1;
    bit   tone_request = 1'b1;
    bit   tone_on = 1'b1;
    event crossing_edge;

    initial begin
        #(FIRST_EDGE - TCLK_NS / 2.0);
        forever #(TCLK_NS / 2.0) clk = ~clk;
    end

    always @(posedge clk) begin
        edge_count++;
        if (edge_count % 8 == 0)
            tone_on = tone_request;
        tone_sync <= #1 (edge_count % 8 == 0) && tone_on;
        if (edge_count % 8 == 0)
            -> crossing_edge;
    end

    // The tone is updated every nanosecond with its value half a step ahead,
    // which removes the half-step delay of the hold.
    initial begin
        forever begin
            #1;
            iin_ua = tone_on ? TONE_UA * $sin(2.0 * 3.14159265358979 * ($realtime + 0.5 - FIRST_EDGE) / TTONE_NS) : 0.0;
        end
    end

    // ------------------------------------------------------------------ results
    int    failures = 0;
    int    checks = 0;
    int    cases = 0;
    string case_name = "start";

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s: %s", case_name, what);
        end
    endtask

    // ------------------------------------------------------------------ monitors
    bit   watching = 1'b0;
    bit   held = 1'b0;
    int   strobes = 0;
    int   samples = 0;
    int   edge_errors = 0;
    int   unknowns = 0;
    int   moved = 0;
    int   off_hot = 0;
    real  done_at = -1.0;
    logic [4:0] held_code;

    function automatic real tone_phase_ns(input real at);
        real offset;
        offset = at - FIRST_EDGE;
        return offset - TTONE_NS * $floor(offset / TTONE_NS);
    endfunction

    // Strobe and sample open on a rising crossing; sample closes on the
    // falling crossing, four clocks later.
    always @(posedge strobe) if (watching) begin
        strobes++;
        if (tone_phase_ns($realtime) > 1.0)
            edge_errors++;
    end

    always @(posedge sample) if (watching) begin
        samples++;
        if (tone_phase_ns($realtime) > 1.0)
            edge_errors++;
    end

    // A search that ends on a missing tone closes sample at once.
    always @(negedge sample) if (watching) begin
        real fall;
        fall = tone_phase_ns($realtime);
        #0.01;
        if (!tone_missing && (fall < TTONE_NS / 2.0 || fall > TTONE_NS / 2.0 + 1.0))
            edge_errors++;
    end

    always @(posedge done) if (watching && done_at < 0.0)
        done_at = $realtime;

    always @(negedge clk) if (watching && rst_n) begin
        // Icarus 13 reads $isunknown of a concatenation as 1, so the
        // reduction is compared with x instead.
        if ((^{sample, strobe, select, code, done, tone_missing, at_code0, at_code31}) === 1'bx)
            unknowns++;
        else if (select !== 32'd1 << code)
            off_hot++;
        if (held && code !== held_code)
            moved++;
    end

    // A decision applied on a clock after a crossing, once the tone has
    // stopped, would be a decision on noise.
    bit noise_watch = 1'b0;
    int noise_moves = 0;
    logic [4:0] code_before;

    always @(negedge clk) begin
        if (noise_watch && rst_n && !tone_missing && edge_count % 8 == 1 && code !== code_before)
            noise_moves++;
        code_before = code;
    end

    logic [4:0] override_code_list [3] = '{5'd0, 5'd31, 5'd19};
    int         missing_list [9] = '{0, 5, 10, 12, 19, 28, 29, 30, 34};

    task automatic report(input real start_edge);
        $display("case %s: code %0d, done %b, tone_missing %b, %.3f us after the start",
                 case_name, code, done, tone_missing, (done_at - start_edge) / 1e3);
        $fflush;
    endtask

    task automatic watch_start();
        strobes = 0;
        samples = 0;
        edge_errors = 0;
        unknowns = 0;
        moved = 0;
        off_hot = 0;
        done_at = -1.0;
        held = 1'b0;
        watching = 1'b1;
    endtask

    task automatic watch_checks();
        check(unknowns == 0, $sformatf("%0d clocks with an unknown output", unknowns));
        check(off_hot == 0, $sformatf("%0d clocks with select not one-hot at code", off_hot));
        check(edge_errors == 0, $sformatf("%0d sample or strobe edges off the tone's crossings", edge_errors));
        check(moved == 0, $sformatf("code left its final value on %0d clocks after done", moved));
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // ------------------------------------------------------------------ trim law and search rule
    function automatic real code_f0(input real scale, input int index);
        return scale * F0_CODE0_HZ * STEP_RATIO ** index;
    endfunction

    // f0 scale that puts the untrimmed code at the tone times (1 + percent/100)
    function automatic real scale_for(input real percent);
        return TONE_HZ * (1.0 + percent / 100.0) / (F0_CODE0_HZ * STEP_RATIO ** UNTRIMMED);
    endfunction

    // The search keeps each bit while f0 lies above the tone, so it ends at
    // the last code whose f0 lies above the threshold, or at code 0.
    function automatic int rule_code(input real scale, input real threshold_hz);
        int above;
        above = 0;
        for (int index = 0; index < 32; index++)
            if (code_f0(scale, index) > threshold_hz)
                above = index + 1;
        return above > 0 ? above - 1 : 0;
    endfunction

    // ------------------------------------------------------------------ sequences
    // A release after the edge at tone phase k (clocks after a crossing)
    // locks on the crossing's own tone_sync only when k is 0.
    function automatic real search_ns(input int phase);
        return ((phase == 0 ? 8 : 16) + SEARCH_CLOCKS - phase) * TCLK_NS;
    endfunction

    task automatic edge_at_phase(input int phase, output real at);
        @crossing_edge;
        repeat (phase) @(posedge clk);
        at = $realtime;
    endtask

    task automatic reset_and_release(input int phase, output real release_edge);
        @(posedge clk);
        #2 rst_n = 1'b0;
        repeat (8) @(posedge clk);
        watch_start();
        edge_at_phase(phase, release_edge);
        #2 rst_n = 1'b1;
    endtask

    // Pulses restart so that the edge at tone phase k samples it.
    task automatic restart_at(input int phase, output real restart_edge);
        @crossing_edge;
        repeat ((phase + 7) % 8) @(posedge clk);
        #2 restart = 1'b1;
        @(posedge clk);
        restart_edge = $realtime;
        #2 restart = 1'b0;
    endtask

    task automatic wait_done(input int clocks);
        for (int count = 0; count < clocks && !done; count++)
            @(posedge clk);
    endtask

    // The code after done, held for two more tone periods.
    task automatic settle_and_hold();
        @(negedge clk);
        held_code = code;
        held = 1'b1;
        repeat (16) @(posedge clk);
    endtask

    task automatic check_result(input real scale, input real low_hz, input real high_hz,
                                input real start_edge, input real expected_ns);
        int    first;
        int    last;
        first = rule_code(scale, high_hz);
        last  = rule_code(scale, low_hz);
        check(done === 1'b1, "done never rose");
        check(done_at >= 0.0 && magnitude(done_at - start_edge - expected_ns) < 1.0,
              $sformatf("done %.1f ns after the start, %.1f expected", done_at - start_edge, expected_ns));
        check(code >= first && code <= last,
              $sformatf("code %0d, f0 %.1f kHz; the rule allows %0d to %0d", code, code_f0(scale, code) / 1e3, first, last));
        check(tone_missing === 1'b0, "tone_missing with the tone present");
        check(at_code0 === (code == 5'd0), $sformatf("at_code0 %b at code %0d", at_code0, code));
        check(at_code31 === (code == 5'd31), $sformatf("at_code31 %b at code %0d", at_code31, code));
        check(strobes == 5, $sformatf("%0d strobes, 5 expected", strobes));
        check(samples == 5, $sformatf("%0d sample windows, 5 expected", samples));
        report(start_edge);
    endtask

    // Counts of a search started again, cleared before its first strobe.
    task automatic clear_counts();
        strobes = 0;
        samples = 0;
        done_at = -1.0;
    endtask

    // The end of a search awaited and judged, its code held, the watch closed.
    task automatic finish_search(input real scale, input real low_hz, input real high_hz,
                                 input real start_edge, input real expected_ns);
        wait_done(400);
        check_result(scale, low_hz, high_hz, start_edge, expected_ns);
        settle_and_hold();
        watch_checks();
        watching = 1'b0;
    endtask

    // One calibration from a reset release at tone phase k.
    task automatic calibrate(input string name, input real percent, input real offset, input int phase);
        real   scale;
        real   release_edge;
        real   low_hz;
        real   high_hz;
        real   shift;
        case_name = name;
        cases++;
        scale = scale_for(percent);
        f0_scale = scale;
        offset_mv = offset;
        tone_request = 1'b1;

        // The offset moves the threshold by at most its size over the least
        // decision gain, either way, as the f0 budget takes it.
        shift = magnitude(offset) / GAIN_MIN_MV_PCT;
        low_hz  = TONE_HZ * (1.0 - (shift + GUARD_PCT) / 100.0);
        high_hz = TONE_HZ * (1.0 + (shift + GUARD_PCT) / 100.0);

        reset_and_release(phase, release_edge);
        finish_search(scale, low_hz, high_hz, release_edge, search_ns(phase));
    endtask

    // ------------------------------------------------------------------ restart and override
    task automatic restart_cases();
        real scale;
        real release_edge;
        real restart_edge;
        real low_hz;
        real high_hz;
        low_hz  = TONE_HZ * (1.0 - GUARD_PCT / 100.0);
        high_hz = TONE_HZ * (1.0 + GUARD_PCT / 100.0);

        // during the wait, then during the third trial
        for (int round = 0; round < 2; round++) begin
            case_name = round == 0 ? "restart in the wait" : "restart in the third trial";
            cases++;
            scale = scale_for(9.0);
            f0_scale = scale;
            offset_mv = 0.0;
            reset_and_release(2, release_edge);
            repeat (round == 0 ? 3 : 7 + 8 + 2) @crossing_edge;
            f0_scale = scale_for(-11.0);
            restart_at(5, restart_edge);
            @(negedge clk);
            check(code === 5'(UNTRIMMED) && done === 1'b0 && strobe === 1'b0 && sample === 1'b0,
                  $sformatf("after restart code %0d done %b strobe %b sample %b", code, done, strobe, sample));
            clear_counts();
            finish_search(scale_for(-11.0), low_hz, high_hz, restart_edge, search_ns(5));
        end

        // after done, at a new f0
        case_name = "restart after done";
        cases++;
        f0_scale = scale_for(-3.0);
        reset_and_release(6, release_edge);
        wait_done(400);
        f0_scale = scale_for(17.5);
        restart_at(0, restart_edge);
        clear_counts();
        @(negedge clk);
        check(code === 5'(UNTRIMMED) && done === 1'b0, $sformatf("after restart code %0d done %b", code, done));
        finish_search(scale_for(17.5), low_hz, high_hz, restart_edge, search_ns(0));
    endtask

    task automatic override_cases();
        real release_edge;
        real drop_edge;
        real low_hz;
        real high_hz;
        bit  followed;
        int  strobes_held;
        low_hz  = TONE_HZ * (1.0 - GUARD_PCT / 100.0);
        high_hz = TONE_HZ * (1.0 + GUARD_PCT / 100.0);

        case_name = "override in the second trial";
        cases++;
        f0_scale = scale_for(6.0);
        reset_and_release(4, release_edge);
        repeat (7 + 4 + 2) @crossing_edge;
        @(posedge clk);
        #2 override_code = 5'd5;
        override_en = 1'b1;
        @(posedge clk);
        @(negedge clk);
        check(code === 5'd5 && select === 32'd1 << 5 && done === 1'b1,
              $sformatf("override 5 gives code %0d done %b", code, done));
        strobes_held = strobes + samples;
        followed = 1'b1;
        foreach (override_code_list[i]) begin
            @(posedge clk);
            #2 override_code = override_code_list[i];
            repeat (24) @(posedge clk);
            @(negedge clk);
            followed &= code === override_code_list[i] && select === 32'd1 << override_code_list[i] && done === 1'b1;
        end
        check(followed, "code did not follow override_code");
        check(strobes + samples == strobes_held, "strobe or sample during the override");
        check(tone_missing === 1'b0 && at_code0 === 1'b0 && at_code31 === 1'b0,
              $sformatf("override flags tone_missing %b at_code0 %b at_code31 %b", tone_missing, at_code0, at_code31));

        // Dropping the override starts a new calibration.
        case_name = "override dropped";
        f0_scale = scale_for(-16.0);
        @crossing_edge;
        repeat (2) @(posedge clk);
        #2 override_en = 1'b0;
        @(posedge clk);
        drop_edge = $realtime;
        @(negedge clk);
        check(code === 5'(UNTRIMMED) && done === 1'b0, $sformatf("after the override code %0d done %b", code, done));
        clear_counts();
        finish_search(scale_for(-16.0), low_hz, high_hz, drop_edge, search_ns(3));
    endtask

    // ------------------------------------------------------------------ missing tone
    // The tone stops at crossing m after the release (tone_sync is missing
    // from it on). With the release 3 clocks after a crossing the wait
    // counts crossings 2 to 9, trial n ends at crossing 9 + 4n and done
    // rises one clock after crossing 29. m = 0 stops the tone in reset.
    task automatic missing_case(input int stop);
        real release_edge;
        real flag_at;
        case_name = $sformatf("tone stops at crossing %0d", stop);
        cases++;
        f0_scale = scale_for(4.0);
        offset_mv = 0.0;
        tone_request = stop > 0;
        reset_and_release(3, release_edge);
        flag_at = release_edge + MISSING_CLOCKS * TCLK_NS;
        if (stop > 0) begin
            repeat (stop - 1) @crossing_edge;
            tone_request = 1'b0;
            if ($realtime + (MISSING_CLOCKS + 1) * TCLK_NS > flag_at)
                flag_at = $realtime + (MISSING_CLOCKS + 1) * TCLK_NS;
            @crossing_edge;
        end
        noise_moves = 0;
        noise_watch = 1'b1;
        wait_done(400);
        if (stop <= 29) begin
            check(done === 1'b1 && tone_missing === 1'b1 && code === 5'(UNTRIMMED),
                  $sformatf("done %b tone_missing %b code %0d, expected 1 1 14", done, tone_missing, code));
            check(done_at >= 0.0 && magnitude(done_at - flag_at) < 1.0,
                  $sformatf("done at %.1f ns, the missing tone is due at %.1f ns", done_at, flag_at));
            check(at_code0 === 1'b0 && at_code31 === 1'b0, "at_code flags with the tone missing");
            check(noise_moves == 0, $sformatf("%0d decisions taken after the tone stopped", noise_moves));
            report(release_edge);
        end else begin
            check_result(scale_for(4.0), TONE_HZ * (1.0 - GUARD_PCT / 100.0), TONE_HZ * (1.0 + GUARD_PCT / 100.0),
                         release_edge, search_ns(3));
        end
        noise_watch = 1'b0;
        @(negedge clk);
        held_code = code;
        held = 1'b1;
        repeat (48) @(posedge clk);
        check(done === 1'b1 && tone_missing === (stop <= 29), $sformatf("later done %b tone_missing %b", done, tone_missing));
        watch_checks();
        watching = 1'b0;
        tone_request = 1'b1;
        repeat (2) @crossing_edge;
    endtask

    // ------------------------------------------------------------------ run
    initial begin
        rst_n = 1'b0;
        #1;

        // untrimmed f0 over the trim range, in 0.5 % steps, every phase
        for (int step = 0; step <= 94; step++)
            calibrate($sformatf("f0 %+.1f %%", -19.0 + 0.5 * step), -19.0 + 0.5 * step, 0.0, step % 8);

        // outside the trim range
        calibrate("f0 -25 %", -25.0, 0.0, 3);
        calibrate("f0 +40 %", 40.0, 0.0, 3);

        // reset released on each phase of the tone
        for (int phase = 0; phase < 8; phase++) begin
            calibrate($sformatf("release phase %0d, f0 -5 %%", phase), -5.0, 0.0, phase);
            calibrate($sformatf("release phase %0d, f0 +12 %%", phase), 12.0, 0.0, phase);
        end

        restart_cases();
        override_cases();

        foreach (missing_list[i])
            missing_case(missing_list[i]);

        // comparator offset at +3 and -3 sigma
        for (int step = 0; step <= 23; step++) begin
            calibrate($sformatf("offset +3 sigma, f0 %+.0f %%", -19.0 + 2.0 * step), -19.0 + 2.0 * step, 3.0 * SIGMA_MV, step % 8);
            calibrate($sformatf("offset -3 sigma, f0 %+.0f %%", -19.0 + 2.0 * step), -19.0 + 2.0 * step, -3.0 * SIGMA_MV, step % 8);
        end

        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
