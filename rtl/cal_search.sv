// ============================================================================
// cal_search.sv  --  SAR search that trims f0 to the tone
// ============================================================================

module cal_search #(
    parameter logic [4:0] UNTRIMMED      = 5'd14,
    parameter int         WAIT_PERIODS   = 8,
    parameter int         TRIAL_PERIODS  = 4,
    parameter int         MISSING_CLOCKS = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tone_sync,
    input  logic        decision,
    input  logic        restart,
    input  logic        override_en,
    input  logic [4:0]  override_code,
    output logic        sample,
    output logic        strobe,
    output logic [31:0] select,
    output logic [4:0]  code,
    output logic        done,
    output logic        tone_missing,
    output logic        at_code0,
    output logic        at_code31
);

    typedef enum logic [1:0] {SETTLE, TRIAL, DECIDE, HOLD} state_t;

    state_t     state;
    logic [2:0] phase;
    logic       locked;
    logic [3:0] periods;
    logic [2:0] bit_index;
    logic [4:0] silence;
    logic       overridden;
    logic [4:0] kept;

    // Dropping override_en restarts the calibration as a restart request
    // does, so the search never resumes from a state it left.
    wire clear = restart || overridden;

    // The MCU raises tone_sync on the edge at the rising zero crossing, so
    // the edge that samples it lies one clock after the crossing.
    wire crossing = locked && !tone_sync && phase == 3'd7;

    // Last clock before the falling zero crossing, four after the rising one.
    wire falling = phase == 3'd3;

    wire missing = !tone_sync && silence == 5'(MISSING_CLOCKS - 1);

    // cp above cn: f0 lies above the tone, so the bit is kept
    always_comb begin
        kept = code;
        if (!decision)
            kept[bit_index] = 1'b0;
    end

    // tone phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= 3'd0;
            locked <= 1'b0;
        end else if (override_en || clear) begin
            phase  <= 3'd0;
            locked <= 1'b0;
        end else if (tone_sync) begin
            phase  <= 3'd1;
            locked <= 1'b1;
        end else begin
            phase  <= phase + 3'd1;
        end
    end

    // override request
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            overridden <= 1'b0;
        else
            overridden <= override_en;
    end

    // search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= SETTLE;
            periods      <= 4'd0;
            bit_index    <= 3'd4;
            silence      <= 5'd0;
            code         <= UNTRIMMED;
            sample       <= 1'b0;
            strobe       <= 1'b0;
            done         <= 1'b0;
            tone_missing <= 1'b0;
            at_code0     <= 1'b0;
            at_code31    <= 1'b0;
        end else if (override_en || clear) begin
            state        <= SETTLE;
            periods      <= 4'd0;
            bit_index    <= 3'd4;
            silence      <= 5'd0;
            code         <= override_en ? override_code : UNTRIMMED;
            sample       <= 1'b0;
            strobe       <= 1'b0;
            done         <= override_en;
            tone_missing <= 1'b0;
            at_code0     <= 1'b0;
            at_code31    <= 1'b0;
        end else if (state != HOLD && missing) begin
            state        <= HOLD;
            code         <= UNTRIMMED;
            sample       <= 1'b0;
            strobe       <= 1'b0;
            done         <= 1'b1;
            tone_missing <= 1'b1;
        end else begin
            strobe <= 1'b0;
            if (falling)
                sample <= 1'b0;
            if (tone_sync)
                silence <= 5'd0;
            else if (state != HOLD)
                silence <= silence + 5'd1;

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

                // The decision is taken only with the tone_sync of the
                // crossing it was strobed at. A tone that stopped before
                // that crossing leaves it unread until the tone is missing.
                DECIDE: if (tone_sync) begin
                    if (bit_index == 3'd0) begin
                        code      <= kept;
                        at_code0  <= kept == 5'd0;
                        at_code31 <= kept == 5'd31;
                        done      <= 1'b1;
                        state     <= HOLD;
                    end else begin
                        code      <= kept | (5'd1 << (bit_index - 3'd1));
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
