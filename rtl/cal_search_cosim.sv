// ============================================================================
// cal_search_cosim.sv  --  cal_search with vector ports for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// ngspice 45's Icarus shim hangs once bit 7 of an output port wider than
// 32 bits is set, so the outputs are split into two ports.
module cal_search_cosim (
    input  logic [3:0]  in,
    output logic [7:0]  status,
    output logic [31:0] taps
);

    logic        sample;
    logic        strobe;
    logic        done;
    logic [4:0]  code;
    logic [31:0] select;

    cal_search search (
        .clk       (in[3]),
        .rst_n     (in[2]),
        .tone_sync (in[1]),
        .decision  (in[0]),
        .sample    (sample),
        .strobe    (strobe),
        .select    (select),
        .code      (code),
        .done      (done)
    );

    // Clock-to-output delay of a sky130_fd_sc_hd flop and buffer at 1.8 V,
    // because d_cosim adds none.
    assign #0.45 status = {sample, strobe, done, code};
    assign #0.45 taps   = select;

endmodule
