// ============================================================================
// reset_tb.sv  --  unknown outputs of cal_search around reset
// ============================================================================

`timescale 1ns / 1ps

module reset_tb;

    localparam real TCLK_NS = 125.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        tone_sync = 1'b0;
    logic        decision = 1'b0;
    logic        restart = 1'b0;
    logic        override_en = 1'b0;
    logic [4:0]  override_code = 5'd0;
    logic        sample;
    logic        strobe;
    logic [31:0] select;
    logic [4:0]  code;
    logic        done;
    logic        tone_missing;
    logic        at_code0;
    logic        at_code31;

    cal_search search (.*);

    // ------------------------------------------------------------------ stimulus
    int edge_count = -1;
    int seed = 7;

    initial forever #(TCLK_NS / 2.0) clk = ~clk;

    always @(posedge clk) begin
        edge_count++;
        tone_sync <= #1 edge_count % 8 == 0;
        decision  <= #1 $random(seed) & 1;
    end

    // ------------------------------------------------------------------ checks
    // Each output port counts once, however often it is unknown.
    localparam int PORTS = 8;
    bit    unknown [PORTS];
    int    samples = 0;
    string names [PORTS] = '{"sample", "strobe", "select", "code", "done", "tone_missing", "at_code0", "at_code31"};

    // Icarus 13 reads $isunknown of a concatenation as 1, so every port is
    // tested on its own.
    task automatic sample_outputs(input string when);
        bit now [PORTS];
        now[0] = $isunknown(sample);
        now[1] = $isunknown(strobe);
        now[2] = $isunknown(select);
        now[3] = $isunknown(code);
        now[4] = $isunknown(done);
        now[5] = $isunknown(tone_missing);
        now[6] = $isunknown(at_code0);
        now[7] = $isunknown(at_code31);
        for (int i = 0; i < PORTS; i++)
            if (now[i] && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("UNKNOWN %s %s at %.1f ns", names[i], when, $realtime);
            end
        samples++;
    endtask

    // ------------------------------------------------------------------ sequence
    // Reset is entered from unknown outputs, checked before the first clock
    // edge and on every clock while asserted, then after the release over a
    // whole calibration; reset is asserted again inside the search.
    int unknown_outputs;

    initial begin
        #10 rst_n = 1'b0;
        #1 sample_outputs("once reset is asserted");
        repeat (20) begin
            @(negedge clk);
            sample_outputs("in reset");
        end

        for (int round = 0; round < 2; round++) begin
            @(posedge clk);
            #2 rst_n = 1'b1;
            repeat (round == 0 ? 300 : 120) begin
                @(negedge clk);
                sample_outputs("after the release");
            end
            #3 rst_n = 1'b0;
            #1 sample_outputs("once reset is asserted");
            repeat (10) begin
                @(negedge clk);
                sample_outputs("in reset");
            end
        end

        unknown_outputs = 0;
        for (int i = 0; i < PORTS; i++)
            unknown_outputs += unknown[i];
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
