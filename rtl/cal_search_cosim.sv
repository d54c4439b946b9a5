// ============================================================================
// cal_search_cosim.sv  --  cal_search with vector ports for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// ngspice 45's Icarus shim hangs once bit 7 of an output port wider than
// 32 bits is set, so the outputs are split into two ports.
module cal_search_cosim (
    input  logic [10:0] in,
    output logic [10:0] status,
    output logic [31:0] taps
);

    logic        sample;
    logic        strobe;
    logic        done;
    logic        tone_missing;
    logic        at_code0;
    logic        at_code31;
    logic [4:0]  code;
    logic [31:0] select;

    cal_search search (
        .clk           (in[10]),
        .rst_n         (in[9]),
        .tone_sync     (in[8]),
        .decision      (in[7]),
        .restart       (in[6]),
        .override_en   (in[5]),
        .override_code (in[4:0]),
        .sample        (sample),
        .strobe        (strobe),
        .select        (select),
        .code          (code),
        .done          (done),
        .tone_missing  (tone_missing),
        .at_code0      (at_code0),
        .at_code31     (at_code31)
    );

    // Clock-to-output delay of a sky130_fd_sc_hd flop and buffer at 1.8 V.
    // d_cosim adds its own output delay after this; the top bench's clock
    // table leads the MCU's clock by that delay, which takes it out.
    assign #0.45 status = {sample, strobe, done, tone_missing, at_code0, at_code31, code};
    assign #0.45 taps   = select;

endmodule
