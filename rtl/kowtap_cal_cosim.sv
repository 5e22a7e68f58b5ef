// ============================================================================
// kowtap_cal_cosim.sv    One-vector wrapper of the search for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// d_cosim with Verilator reorders separate ports, so every input shares one
// vector and every output another.
module kowtap_cal_cosim (
    input  logic [20:0] inputs,
    output logic [17:0] outputs
);

    kowtap_cal search (
        .clk           (inputs[0]),
        .rst_n         (inputs[1]),
        .en            (inputs[2]),
        .cmp_i         (inputs[3]),
        .cmp_q         (inputs[4]),
        .manual        (inputs[5]),
        .manual_code_i (inputs[12:6]),
        .manual_code_q (inputs[19:13]),
        .manual_half   (inputs[20]),
        .en_core       (outputs[0]),
        .code_i        (outputs[7:1]),
        .code_q        (outputs[14:8]),
        .half          (outputs[15]),
        .strobe        (outputs[16]),
        .done          (outputs[17])
    );

endmodule
