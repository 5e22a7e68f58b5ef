// ============================================================================
// search_model.sv    Search logic on measured leakage and DAC vectors
// ============================================================================

`timescale 1ps / 1ps

// First-cut model of the core for the search: the baseband output is the
// carrier's vector, plus the TIA outputs' offset, plus each axis level times
// its DAC vector, in volts, and each comparator trips above its own
// threshold. The search is the RTL itself.
module search_model;

    localparam longint CLK_PS = 31250;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       cmp_i;
    logic       cmp_q;
    logic       en_core;
    logic [6:0] code_i;
    logic [6:0] code_q;
    logic       half;
    logic       strobe;
    logic       done;

    real leak_re, leak_im;
    real axis_i_re, axis_i_im;
    real axis_q_re, axis_q_im;
    real offset_re, offset_im;
    real threshold_i, threshold_q;
    real level_i, level_q;
    real out_re, out_im;

    longint enabled_at;
    longint done_at;

    kowtap_cal search (
        .clk           (clk),
        .rst_n         (rst_n),
        .en            (en),
        .cmp_i         (cmp_i),
        .cmp_q         (cmp_q),
        .manual        (1'b0),
        .manual_code_i (7'd0),
        .manual_code_q (7'd0),
        .manual_half   (1'b0),
        .en_core       (en_core),
        .code_i        (code_i),
        .code_q        (code_q),
        .half          (half),
        .strobe        (strobe),
        .done          (done)
    );

    always #(CLK_PS / 2) clk = !clk;

    // ------------------------------------------------------------------------
    // Core
    // ------------------------------------------------------------------------

    function automatic real level_of(input logic [6:0] code, input logic with_half);
        real magnitude;
        magnitude = real'(code & 7'h3f) + (with_half ? 0.5 : 0.0);
        return code >= 7'h40 ? -magnitude : magnitude;
    endfunction

    always @* begin
        level_i = en_core ? level_of(code_i, half) : 0.0;
        level_q = en_core ? level_of(code_q, half) : 0.0;
        out_re  = leak_re + offset_re + level_i * axis_i_re + level_q * axis_q_re;
        out_im  = leak_im + offset_im + level_i * axis_i_im + level_q * axis_q_im;
        cmp_i   = out_re > threshold_i;
        cmp_q   = out_im > threshold_q;
    end

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    function automatic real need(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("error: plusarg +%s= is missing", name);
            $fatal(1);
        end
        return value;
    endfunction

    initial begin
        leak_re   = need("leak_re");
        leak_im   = need("leak_im");
        axis_i_re = need("axis_i_re");
        axis_i_im = need("axis_i_im");
        axis_q_re = need("axis_q_re");
        axis_q_im = need("axis_q_im");
        offset_re   = need("offset_re");
        offset_im   = need("offset_im");
        threshold_i = need("threshold_i");
        threshold_q = need("threshold_q");

        repeat (2) @(posedge clk);
        rst_n = 1'b1;

        // EN just after a rising edge, the latest that a search can finish
        @(posedge clk);
        #1;
        en = 1'b1;
        enabled_at = $time;
        fork
            begin
                wait (done);
                done_at = $time;
            end
            begin
                #(CLK_PS * 100);
                $display("error: no DONE within 100 cycles");
                $fatal(1);
            end
        join_any
        disable fork;

        $display("model_code_i = %0d", code_i);
        $display("model_code_q = %0d", code_q);
        $display("model_half = %0d", half);
        $display("model_level_i = %0.1f", level_of(code_i, half));
        $display("model_level_q = %0.1f", level_of(code_q, half));
        $display("model_residual_re = %0.6e", out_re);
        $display("model_residual_im = %0.6e", out_im);
        $display("search_ns = %0.3f", real'(done_at - enabled_at) / 1000.0);
        $finish;
    end

endmodule
