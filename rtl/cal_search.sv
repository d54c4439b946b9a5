// ============================================================================
// cal_search.sv  --  SAR search that trims f0 to the tone
// ============================================================================

module cal_search #(
    parameter logic [4:0] UNTRIMMED    = 5'd14,
    parameter int         WAIT_PERIODS = 8,
    parameter int         TRIAL_PERIODS = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tone_sync,
    input  logic        decision,
    output logic        sample,
    output logic        strobe,
    output logic [31:0] select,
    output logic [4:0]  code,
    output logic        done
);

    typedef enum logic [1:0] {SETTLE, TRIAL, DECIDE, HOLD} state_t;

    state_t     state;
    logic [2:0] phase;
    logic       locked;
    logic [3:0] periods;
    logic [2:0] bit_index;

    // The MCU raises tone_sync on the edge at the rising zero crossing, so
    // the edge that samples it lies one clock after the crossing.
    wire crossing = locked && !tone_sync && phase == 3'd7;

    // Last clock before the falling zero crossing, four after the rising one.
    wire falling = phase == 3'd3;

    // tone phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= 3'd0;
            locked <= 1'b0;
        end else if (tone_sync) begin
            phase  <= 3'd1;
            locked <= 1'b1;
        end else begin
            phase  <= phase + 3'd1;
        end
    end

    // search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= SETTLE;
            periods   <= 4'd0;
            bit_index <= 3'd4;
            code      <= UNTRIMMED;
            sample    <= 1'b0;
            strobe    <= 1'b0;
            done      <= 1'b0;
        end else begin
            strobe <= 1'b0;
            if (falling)
                sample <= 1'b0;

            case (state)
                SETTLE: if (crossing) begin
                    if (periods == 4'(WAIT_PERIODS - 1)) begin
                        periods <= 4'd0;
                        code    <= 5'b10000;
                        state   <= TRIAL;
                    end else begin
                        periods <= periods + 4'd1;
                    end
                end

                // The sampling capacitors reset over the first half of the
                // last period, and the strobe closes it.
                TRIAL: if (crossing) begin
                    if (periods == 4'(TRIAL_PERIODS - 1)) begin
                        periods <= 4'd0;
                        strobe  <= 1'b1;
                        state   <= DECIDE;
                    end else begin
                        if (periods == 4'(TRIAL_PERIODS - 2))
                            sample <= 1'b1;
                        periods <= periods + 4'd1;
                    end
                end

                // cp above cn: f0 lies above the tone, so the bit is kept
                DECIDE: begin
                    if (!decision)
                        code[bit_index] <= 1'b0;
                    if (bit_index == 3'd0) begin
                        done  <= 1'b1;
                        state <= HOLD;
                    end else begin
                        code[bit_index - 3'd1] <= 1'b1;
                        bit_index <= bit_index - 3'd1;
                        state     <= TRIAL;
                    end
                end

                default: ;
            endcase
        end
    end

    always_comb select = 32'd1 << code;

endmodule
