// ============================================================================
// kowtap_cal.sv    Sign-sign SAR search for the carrier canceller
// ============================================================================

`timescale 1ns / 1ps

module kowtap_cal #(
    parameter int WAIT_CYCLES = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp_i,
    input  logic       cmp_q,
    input  logic       manual,
    input  logic [6:0] manual_code_i,
    input  logic [6:0] manual_code_q,
    input  logic       manual_half,
    output logic       en_core,
    output logic [6:0] code_i,
    output logic [6:0] code_q,
    output logic       half,
    output logic       strobe,
    output logic       done
);

    // ------------------------------------------------------------------------
    // Schedule
    // ------------------------------------------------------------------------

    localparam int SAR_STEPS   = 7;
    localparam int TRACK_STEPS = 4;
    localparam int STEP_CYCLES = 3;

    localparam logic [5:0] SAR_START   = 6'(WAIT_CYCLES);
    localparam logic [5:0] TRACK_START = 6'(WAIT_CYCLES + SAR_STEPS * STEP_CYCLES);
    localparam logic [5:0] SEARCH_END  = 6'(WAIT_CYCLES + (SAR_STEPS + TRACK_STEPS) * STEP_CYCLES);
    localparam logic [1:0] LAST_PHASE  = 2'(STEP_CYCLES - 1);
    localparam logic [2:0] LAST_SAR    = 3'(SAR_STEPS - 1);
    localparam logic [2:0] LAST_TRACK  = 3'(TRACK_STEPS - 1);

    // ------------------------------------------------------------------------
    // Enable synchroniser
    // ------------------------------------------------------------------------

    // EN low clears the synchroniser and the search at once, so the core
    // powers down even if CLK stops in the same instant. EN high is released
    // through two flops, so EN_CORE is low for at least one CLK cycle.
    logic clear_n;
    logic en_meta;

    assign clear_n = rst_n & en;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            en_meta <= 1'b0;
            en_core <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_core <= en_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Code arithmetic
    // ------------------------------------------------------------------------

    // A level is held as a signed whole number of LSBs. The code is sign and
    // magnitude, sign in bit 6 (1 is negative).
    function automatic logic [6:0] whole_code(input logic signed [7:0] level);
        return level < 0 ? {1'b1, 6'(-level)} : {1'b0, 6'(level)};
    endfunction

    // With HALF the DAC gives sign * (magnitude + 0.5), so half an LSB up
    // from a level v is v itself at or above zero and v + 1 below it.
    function automatic logic [6:0] half_code(input logic signed [7:0] level, input logic up);
        if (up)
            return level >= 0 ? {1'b0, 6'(level)} : {1'b1, 6'(-level - 8'sd1)};
        else
            return level > 0 ? {1'b0, 6'(level - 8'sd1)} : {1'b1, 6'(-level)};
    endfunction

    function automatic logic signed [7:0] step_level(input logic signed [7:0] level, input logic up);
        if (up)
            return level == 8'sd63 ? level : level + 8'sd1;
        else
            return level == -8'sd63 ? level : level - 8'sd1;
    endfunction

    // SAR step 0 takes the sign and sets the MSB trial. Each later step keeps
    // its trial bit while the residual still points the way the sign did, and
    // sets the next trial bit.
    function automatic logic signed [7:0] sar_level(
        input logic signed [7:0] level,
        input logic              positive,
        input logic              cmp,
        input logic [2:0]        index
    );
        logic [5:0] magnitude;
        logic [5:0] trial;
        if (index == 0)
            return cmp ? 8'sd32 : -8'sd32;
        trial     = 6'b100000 >> (index - 1);
        magnitude = level < 0 ? 6'(-level) : 6'(level);
        if (cmp != positive)
            magnitude = magnitude & ~trial;
        magnitude = magnitude | (trial >> 1);
        return positive ? 8'(magnitude) : -8'(magnitude);
    endfunction

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    logic [5:0] cycle;
    logic [1:0] phase;
    logic [2:0] step;
    logic       searching;
    logic       tracking;
    logic       finished;
    logic       decide;
    logic       strobe_next;

    logic signed [7:0] level_i;
    logic signed [7:0] level_q;
    logic              positive_i;
    logic              positive_q;
    logic [6:0]        search_code_i;
    logic [6:0]        search_code_q;
    logic              search_half;

    logic signed [7:0] next_i;
    logic signed [7:0] next_q;

    assign searching = cycle >= SAR_START && cycle < TRACK_START;
    assign tracking  = cycle >= TRACK_START && cycle < SEARCH_END;
    assign finished  = cycle == SEARCH_END;
    assign decide    = (searching || tracking) && phase == LAST_PHASE;

    // STROBE is a flop of its own, so the comparators never see a decoder glitch
    assign strobe_next = (searching || tracking) && phase == LAST_PHASE - 2'd1;

    always_comb begin
        if (searching) begin
            next_i = sar_level(level_i, positive_i, cmp_i, step);
            next_q = sar_level(level_q, positive_q, cmp_q, step);
        end else begin
            next_i = step_level(level_i, cmp_i);
            next_q = step_level(level_q, cmp_q);
        end
    end

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            cycle         <= '0;
            phase         <= '0;
            step          <= '0;
            level_i       <= '0;
            level_q       <= '0;
            positive_i    <= 1'b1;
            positive_q    <= 1'b1;
            search_code_i <= '0;
            search_code_q <= '0;
            search_half   <= 1'b0;
            strobe        <= 1'b0;
        end else begin
            strobe <= en_core && !manual && !finished && strobe_next;
            if (en_core && !manual && !finished) begin
                cycle <= cycle + 6'd1;
                if (searching || tracking)
                    phase <= phase == LAST_PHASE ? 2'd0 : phase + 2'd1;

                if (decide && searching) begin
                    if (step == 0) begin
                        positive_i <= cmp_i;
                        positive_q <= cmp_q;
                    end
                    level_i       <= next_i;
                    level_q       <= next_q;
                    search_code_i <= whole_code(next_i);
                    search_code_q <= whole_code(next_q);
                    step          <= step == LAST_SAR ? 3'd0 : step + 3'd1;
                end

                // Whole LSB steps with HALF low; the last decision moves half an
                // LSB and raises HALF, so the code ends on the nearer mid-rise level.
                if (decide && tracking) begin
                    if (step == LAST_TRACK) begin
                        search_code_i <= half_code(level_i, cmp_i);
                        search_code_q <= half_code(level_q, cmp_q);
                        search_half   <= 1'b1;
                    end else begin
                        level_i       <= next_i;
                        level_q       <= next_q;
                        search_code_i <= whole_code(next_i);
                        search_code_q <= whole_code(next_q);
                    end
                    step <= step + 3'd1;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    assign code_i = manual ? manual_code_i : search_code_i;
    assign code_q = manual ? manual_code_q : search_code_q;
    assign half   = manual ? manual_half : search_half;
    assign done   = en_core && (manual || finished);

endmodule
