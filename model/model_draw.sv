// ============================================================================
// model_draw.sv  --  one mismatch draw of the model's calibration
// ============================================================================

`timescale 1ns / 1ps

// Compiled as a second top beside model_tb, so one build serves every draw.
// The plusargs overwrite model_tb's f0 factor and offset and the model's noise
// seed at time zero, ahead of the model's first step at 0.1 ns and its first
// noise draw at the first sample. The draw ends 1 us after the search is
// done rather than at model_tb's end, which saves about a fifth of the run.
module model_draw;

    real f0_scale  = 1.0;
    real offset_mv = 0.0;
    int  seed      = 1;
    real f0_khz;
    real q;
    real gain_kohm;

    initial begin
        if (!$value$plusargs("f0_scale=%f", f0_scale) || !$value$plusargs("offset_mv=%f", offset_mv)
                || !$value$plusargs("seed=%d", seed))
            $fatal(1, "a draw needs +f0_scale, +offset_mv and +seed");
        if (f0_scale <= 0.0)
            $fatal(1, "f0_scale %g is not positive", f0_scale);
        model_tb.f0_scale   = f0_scale;
        model_tb.offset_mv  = offset_mv;
        model_tb.model.seed = seed;
    end

    initial begin
        wait (model_tb.rst_n === 1'b1);
        wait (model_tb.t_done >= 0.0);
        #1000.0;
        model_tb.model.code_figures(model_tb.code, f0_khz, q, gain_kohm);
        $display("code_model = %0d", model_tb.code);
        $display("f0_model_khz = %.4f", f0_khz);
        $finish;
    end

endmodule
