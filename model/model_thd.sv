// ============================================================================
// model_thd.sv  --  band-pass tone of the model at one code
// ============================================================================

`timescale 1ns / 1ps

// The code is held from time zero, and bp_v is written every 2 ns from
// 2 us on, as "time_s volts" rows, for the harmonics in scripts/model_thd.tcl.
module model_thd;

    localparam real PI      = 3.14159265358979;
    localparam real FROM_NS = 2000.0;
    localparam real END_NS  = 10000.0;
    localparam real ROW_NS  = 2.0;

    real         tone_ua = 10.0;
    int          code    = 14;
    string       path    = "model_thd.dat";
    real         iin_ua  = 0.0;
    real         bp_v;
    logic        decision;
    logic [31:0] select;
    int          channel;

    biquad_model model (
        .iin_ua    (iin_ua),
        .select    (select),
        .sample    (1'b0),
        .strobe    (1'b0),
        .f0_scale  (1.0),
        .offset_mv (0.0),
        .decision  (decision),
        .bp_v      (bp_v)
    );

    initial begin
        if (!$value$plusargs("tone_ua=%f", tone_ua) || !$value$plusargs("code=%d", code)
                || !$value$plusargs("out=%s", path))
            $fatal(1, "a tone needs +tone_ua, +code and +out");
        if (code < 0 || code > 31)
            $fatal(1, "code %0d outside 0 to 31", code);
        select  = 32'd1 << code;
        channel = $fopen(path, "w");
        if (channel == 0)
            $fatal(1, "cannot write %s", path);
    end

    always #0.1 iin_ua = tone_ua * $sin(2.0 * PI * 1e-3 * $realtime);

    initial begin
        #(FROM_NS);
        while ($realtime <= END_NS) begin
            $fwrite(channel, "%.4e %.9e\n", $realtime * 1e-9, bp_v);
            #(ROW_NS);
        end
        $fclose(channel);
        $finish;
    end

endmodule
