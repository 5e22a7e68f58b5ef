// ============================================================================
// system_probe.sv    Search logic with the system bench's probe codes
// ============================================================================

`timescale 1ns / 1ps

// The search runs untouched until DONE. Three cycles later the bench takes
// the manual inputs and applies two probe codes, four LSB from the found
// level on each axis in turn, three cycles each, so the deck can measure the
// DAC axis vectors at the found code. Then it applies the found code again.
module system_probe (
    input  logic [4:0]  inputs,
    output logic [17:0] outputs
);

    localparam int START    = 3;
    localparam int SEGMENT  = 3;
    localparam int SEGMENTS = 2;
    localparam int STEP_HALF_LSB = 8;

    logic clk;
    logic done;
    logic manual;
    logic manual_half;
    logic [6:0] manual_code_i;
    logic [6:0] manual_code_q;
    logic [6:0] found_i;
    logic [6:0] found_q;
    logic found_half;
    int   cycles;

    assign clk  = inputs[0];
    assign done = outputs[17];

    kowtap_cal_cosim search (
        .inputs  ({manual_half, manual_code_q, manual_code_i, manual, inputs[4:1], clk}),
        .outputs (outputs)
    );

    // ------------------------------------------------------------------------
    // Level arithmetic in half LSB
    // ------------------------------------------------------------------------

    function automatic int twice_level(input logic [6:0] code, input logic with_half);
        int magnitude;
        magnitude = 2 * int'(code & 7'h3f) + (with_half ? 1 : 0);
        return code >= 7'h40 ? -magnitude : magnitude;
    endfunction

    function automatic logic [6:0] code_of(input int twice);
        int magnitude;
        if (twice > 127) twice = 127;
        if (twice < -127) twice = -127;
        magnitude = ((twice < 0 ? -twice : twice) - 1) / 2;
        return {twice < 0 ? 1'b1 : 1'b0, 6'(magnitude)};
    endfunction

    // Probe four LSB towards zero, so it stays inside full scale
    function automatic int probe(input int twice);
        return twice > 0 ? twice - STEP_HALF_LSB : twice + STEP_HALF_LSB;
    endfunction

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        manual        = 1'b0;
        manual_half   = 1'b0;
        manual_code_i = '0;
        manual_code_q = '0;
        cycles        = 0;
    end

    always @(posedge clk) begin
        if (!done) begin
            cycles <= 0;
            manual <= 1'b0;
        end else begin
            cycles <= cycles + 1;
            if (cycles == 0) begin
                found_i    <= outputs[7:1];
                found_q    <= outputs[14:8];
                found_half <= outputs[15];
            end
            if (cycles == START - 1) begin
                manual        <= 1'b1;
                manual_half   <= 1'b1;
                manual_code_i <= code_of(probe(twice_level(found_i, found_half)));
                manual_code_q <= found_q;
            end else if (cycles == START + SEGMENT - 1) begin
                manual_code_i <= found_i;
                manual_code_q <= code_of(probe(twice_level(found_q, found_half)));
            end else if (cycles == START + SEGMENTS * SEGMENT - 1) begin
                manual_code_q <= found_q;
            end
        end
    end

endmodule
