// ============================================================================
// model_tb.sv  --  calibration of the real-number model by cal_search
// ============================================================================

`timescale 1ns / 1ps

module model_tb;

    parameter real   TONE_UA         = 10.0;
    parameter real   F0_SCALE        = 1.0;
    parameter real   OFFSET_MV       = 0.0;
    parameter int    SEED            = 1;
    parameter real   SAMPLE_DELAY_NS = 0.860;
    parameter real   STROBE_DELAY_NS = 0.787;

    // Clock edges, tone and reset release as in benches/top.sp
    localparam real TCLK_NS    = 125.0;
    localparam real TFIRST_NS  = 10.5;
    localparam real TRELEASE_NS = TFIRST_NS + 131.0 * TCLK_NS;
    localparam real TEND_NS    = TRELEASE_NS + 40000.0;
    localparam real CLK_Q_NS   = 0.45;
    localparam real PI         = 3.14159265358979;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        tone_sync = 1'b0;
    logic        decision;
    logic        sample;
    logic        strobe;
    logic [31:0] select;
    logic [4:0]  code;
    logic        done;

    // MCU interface, idle
    logic        restart = 1'b0;
    logic        override_en = 1'b0;
    logic [4:0]  override_code = 5'd0;
    logic        tone_missing;
    logic        at_code0;
    logic        at_code31;

    real         iin_ua = 0.0;
    real         bp_v;
    real         f0_scale = F0_SCALE;
    real         offset_mv = OFFSET_MV;

    // ------------------------------------------------------------ stimulus
    initial begin
        #(TFIRST_NS) clk = 1'b1;
        forever #(TCLK_NS / 2.0) clk = ~clk;
    end

    // tone_sync follows the clock edge at each rising zero crossing
    initial begin
        #(TFIRST_NS + 0.5);
        forever begin
            tone_sync = 1'b1;
            #(TCLK_NS) tone_sync = 1'b0;
            #(7.0 * TCLK_NS);
        end
    end

    // An edge from unknown to low enters the asynchronous reset.
    initial begin
        #0.01 rst_n = 1'b0;
        #(TRELEASE_NS + 0.49) rst_n = 1'b1;
    end

    always #0.1 iin_ua = $realtime < TFIRST_NS ? 0.0
                       : TONE_UA * $sin(2.0 * PI * 1e-3 * ($realtime - TFIRST_NS));

    // ------------------------------------------------------------ search and model
    logic        sample_q;
    logic        strobe_q;
    logic [31:0] select_q;

    cal_search search (.*);

    // routed delays of sample and strobe as the top bench applies them, and
    // the flop and buffer delay that rtl/cal_search_cosim.sv adds to select
    assign #(SAMPLE_DELAY_NS) sample_q = sample;
    assign #(STROBE_DELAY_NS) strobe_q = strobe;
    assign #(CLK_Q_NS)        select_q = select;

    // Icarus 13 cannot pass a string parameter by name, so the model reads
    // its default model.params from the folder that vvp runs in.
    biquad_model #(.SEED(SEED)) model (
        .iin_ua    (iin_ua),
        .select    (select_q),
        .sample    (sample_q),
        .strobe    (strobe_q),
        .f0_scale  (f0_scale),
        .offset_mv (offset_mv),
        .decision  (decision),
        .bp_v      (bp_v)
    );

    // ------------------------------------------------------------ results
    real t_done;
    real f0_khz;
    real q;
    real gain_kohm;

    initial begin
        t_done = -1.0;
        wait (rst_n === 1'b1);
        wait (done === 1'b1);
        t_done = $realtime;
    end

    initial begin
        #(TEND_NS);
        if (t_done < 0.0)
            $fatal(1, "the search did not finish (code %0d, done %b, strobe %b)", code, done, strobe);
        $display("code_model = %0d", code);
        $display("cal_time_us = %.4f", (t_done - TRELEASE_NS) / 1e3);
        model.code_figures(code, f0_khz, q, gain_kohm);
        $display("f0_model_khz = %.4f", f0_khz);
        $display("q_model = %.5f", q);
        $display("gain_model = %.5f", gain_kohm);
        for (int k = 0; k < 32; k++) begin
            model.code_figures(k, f0_khz, q, gain_kohm);
            $display("f0_model_code%0d_khz = %.4f", k, f0_khz);
        end
        $finish;
    end

endmodule
