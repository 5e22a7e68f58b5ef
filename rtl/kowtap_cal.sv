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

    // Eleven decisions, each on a step of three cycles. The first ten move
    // each axis by step_lsb() against its comparator's sign; the eleventh moves
    // it by half an LSB and raises HALF.
    localparam int DECISIONS   = 11;
    localparam int STEP_CYCLES = 3;

    localparam logic [5:0] SEARCH_START = 6'(WAIT_CYCLES);
    localparam logic [5:0] SEARCH_END   = 6'(WAIT_CYCLES + DECISIONS * STEP_CYCLES);
    localparam logic [1:0] LAST_PHASE   = 2'(STEP_CYCLES - 1);
    localparam logic [3:0] LAST_STEP    = 4'(DECISIONS - 1);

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

    // Steps of a redundant binary search. Each step is less than the sum of
    // the steps after it, so a decision that the other axis misled while it
    // was still far off is repaired by the later steps. A plain halving
    // search cannot recover a wrong sign, which left carriers near either
    // axis at 20 dB once the DAC's axes turned by 10 to 17 degrees.
    function automatic logic signed [7:0] step_lsb(input logic [3:0] index);
        case (index)
            4'd0:    return 8'sd32;
            4'd1:    return 8'sd20;
            4'd2:    return 8'sd12;
            4'd3:    return 8'sd8;
            4'd4:    return 8'sd5;
            4'd5:    return 8'sd3;
            4'd6:    return 8'sd2;
            default: return 8'sd1;
        endcase
    endfunction

    function automatic logic signed [7:0] move(
        input logic signed [7:0] level,
        input logic              up,
        input logic [3:0]        index
    );
        logic signed [8:0] moved;
        moved = up ? 9'(level) + 9'(step_lsb(index)) : 9'(level) - 9'(step_lsb(index));
        if (moved > 9'sd63)
            return 8'sd63;
        if (moved < -9'sd63)
            return -8'sd63;
        return 8'(moved);
    endfunction

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    logic [5:0] cycle;
    logic [1:0] phase;
    logic [3:0] step;
    logic       searching;
    logic       finished;
    logic       decide;
    logic       strobe_next;

    logic signed [7:0] level_i;
    logic signed [7:0] level_q;
    logic [6:0]        search_code_i;
    logic [6:0]        search_code_q;
    logic              search_half;

    logic signed [7:0] next_i;
    logic signed [7:0] next_q;

    assign searching = cycle >= SEARCH_START && cycle < SEARCH_END;
    assign finished  = cycle == SEARCH_END;
    assign decide    = searching && phase == LAST_PHASE;

    // STROBE is a flop of its own, so the comparators never see a decoder glitch
    assign strobe_next = searching && phase == LAST_PHASE - 2'd1;

    assign next_i = move(level_i, cmp_i, step);
    assign next_q = move(level_q, cmp_q, step);

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            cycle         <= '0;
            phase         <= '0;
            step          <= '0;
            level_i       <= '0;
            level_q       <= '0;
            search_code_i <= '0;
            search_code_q <= '0;
            search_half   <= 1'b0;
            strobe        <= 1'b0;
        end else begin
            strobe <= en_core && !manual && !finished && strobe_next;
            if (en_core && !manual && !finished) begin
                cycle <= cycle + 6'd1;
                if (searching)
                    phase <= phase == LAST_PHASE ? 2'd0 : phase + 2'd1;

                // The last decision moves half an LSB and raises HALF, so the
                // code ends on the nearer mid-rise level.
                if (decide) begin
                    if (step == LAST_STEP) begin
                        search_code_i <= half_code(level_i, cmp_i);
                        search_code_q <= half_code(level_q, cmp_q);
                        search_half   <= 1'b1;
                    end else begin
                        level_i       <= next_i;
                        level_q       <= next_q;
                        search_code_i <= whole_code(next_i);
                        search_code_q <= whole_code(next_q);
                    end
                    step <= step + 4'd1;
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
