// ============================================================================
// kowtap_cal_tb.sv    Worked cases of the search and its enable
// ============================================================================

`timescale 1ns / 1ps

module kowtap_cal_tb;

    localparam real CLK_NS    = 31.25;
    localparam int  DONE_EDGE = 51;

    logic       clk = 1'b0;
    logic       clk_run = 1'b1;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       cmp_i;
    logic       cmp_q;
    logic       manual = 1'b0;
    logic [6:0] manual_code_i = '0;
    logic [6:0] manual_code_q = '0;
    logic       manual_half = 1'b0;
    logic       en_core;
    logic [6:0] code_i;
    logic [6:0] code_q;
    logic       half;
    logic       strobe;
    logic       done;

    int failures = 0;
    int checks   = 0;

    kowtap_cal dut (.*);

    always #(CLK_NS / 2) if (clk_run) clk = !clk;

    // ------------------------------------------------------------------------
    // Linear stand-in of the core
    // ------------------------------------------------------------------------

    // The residual on each axis in LSB: target minus code, plus the other
    // axis's error leaking through the DAC skew, plus comparator offset.
    real target_i, target_q, skew, offset_i, offset_q;

    function automatic real level_of(input logic [6:0] code, input logic with_half);
        real magnitude;
        magnitude = real'(code & 7'h3f) + (with_half ? 0.5 : 0.0);
        return code >= 7'h40 ? -magnitude : magnitude;
    endfunction

    real error_i, error_q;

    always @* begin
        error_i = target_i - level_of(code_i, half);
        error_q = target_q - level_of(code_q, half);
        cmp_i   = error_i + skew * error_q > offset_i;
        cmp_q   = error_q - skew * error_i > offset_q;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic expect_true(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s", what);
        end else
            $display("pass %s", what);
    endtask

    task automatic start(input real ti, input real tq, input real s, input real oi, input real oq);
        target_i = ti;
        target_q = tq;
        skew     = s;
        offset_i = oi;
        offset_q = oq;
    endtask

    // Raise EN just after a falling CLK edge and count rising edges to DONE.
    task automatic search(output int edges);
        edges = 0;
        @(negedge clk);
        en = 1'b1;
        while (!done && edges < 200) begin
            @(posedge clk);
            edges++;
            #1;
        end
    endtask

    task automatic expect_code(input string name, input real limit);
        real ei, eq;
        ei = target_i - level_of(code_i, half);
        eq = target_q - level_of(code_q, half);
        if (ei < 0) ei = -ei;
        if (eq < 0) eq = -eq;
        expect_true(half && ei <= limit && eq <= limit,
                    $sformatf("%s: code (%0.1f, %0.1f) for target (%0.2f, %0.2f), errors %0.2f and %0.2f LSB",
                              name, level_of(code_i, half), level_of(code_q, half), target_i, target_q, ei, eq));
    endtask

    task automatic idle();
        en = 1'b0;
        repeat (3) @(posedge clk);
        #1;
    endtask

    int edges;
    int seen_core;
    int seen_strobe;
    real worst;
    int  over;

    initial begin
        start(0.0, 0.0, 0.0, 0.0, 0.0);
        repeat (2) @(posedge clk);
        rst_n = 1'b1;

        // Timing and a plain carrier
        start(30.3, -17.8, 0.0, 0.0, 0.0);
        search(edges);
        expect_true(edges == DONE_EDGE, $sformatf("DONE on rising edge %0d after EN (edge %0d expected)", edges, DONE_EDGE));
        expect_code("plain carrier", 0.5);
        idle();
        expect_true(!en_core && !done && code_i == 0 && code_q == 0 && !half, "EN low clears EN_CORE, DONE, code and HALF");

        // Target 0.9 LSB above a level on both axes
        start(20.9, 11.9, 0.0, 0.0, 0.0);
        search(edges);
        expect_code("0.9 LSB above a level", 0.41);
        idle();

        start(-20.9, -11.9, 0.0, 0.0, 0.0);
        search(edges);
        expect_code("0.9 LSB above a level, negative", 0.41);
        idle();

        // SAR misled by the other axis through 3 degrees of skew
        start(32.6, 19.6, 0.0523, 0.0, 0.0);
        search(edges);
        expect_code("32.6 and 19.6 LSB with 3 degrees of skew", 0.5);
        idle();

        // Carrier near the Q axis with the DAC's axes turned by 15 degrees:
        // the first I decision sees none of the Q code's pull on I
        start(8.0, 55.0, -0.268, 0.0, 0.0);
        search(edges);
        expect_code("8.0 and 55.0 LSB with the axes turned by 15 degrees", 0.5);
        idle();

        start(-2.5, -46.0, -0.268, 0.0, 0.0);
        search(edges);
        expect_code("-2.5 and -46.0 LSB with the axes turned by 15 degrees", 0.5);
        idle();

        // Full scale on one axis
        start(63.3, 2.2, 0.0, 0.0, 0.0);
        search(edges);
        expect_code("full scale on I", 0.5);
        idle();

        start(75.0, -1.3, 0.0, 0.0, 0.0);
        search(edges);
        expect_true(code_i == 7'b0111111 && half, $sformatf("beyond full scale on I saturates at +63.5 (code %b)", code_i));
        idle();

        start(3.1, -75.0, 0.0, 0.0, 0.0);
        search(edges);
        expect_true(code_q == 7'b1111111 && half, $sformatf("beyond full scale on Q saturates at -63.5 (code %b)", code_q));
        idle();

        // Near zero, where the half move crosses the sign
        start(0.2, -0.3, 0.0, 0.0, 0.0);
        search(edges);
        expect_code("near zero", 0.5);
        idle();

        // EN pulse shorter than one CLK period, across a rising edge
        seen_core = 0;
        seen_strobe = 0;
        @(posedge clk);
        #(CLK_NS - 5);
        en = 1'b1;
        #10;
        en = 1'b0;
        repeat (8) begin
            @(posedge clk);
            #1;
            seen_core += en_core;
            seen_strobe += strobe;
        end
        expect_true(seen_core == 0 && seen_strobe == 0 && !done, "EN pulse of 10 ns across a CLK edge leaves the core off");

        // EN falls mid-search, and a full search follows the next rise
        start(-40.4, 25.7, 0.0, 0.0, 0.0);
        @(negedge clk);
        en = 1'b1;
        repeat (30) @(posedge clk);
        #3;
        en = 1'b0;
        #1;
        expect_true(!en_core && !strobe && code_i == 0 && code_q == 0, "EN falling mid-search clears EN_CORE and the code at once");
        #40;
        search(edges);
        expect_true(edges == DONE_EDGE, $sformatf("search after EN fell mid-search restarts: DONE on edge %0d", edges));
        expect_code("search after EN fell mid-search", 0.5);

        // EN low for 10 ns mid-search: EN_CORE low for at least one cycle
        en = 1'b0;
        #10;
        en = 1'b1;
        seen_core = 0;
        @(posedge clk);
        #1;
        expect_true(!en_core && !done, "EN dropped for 10 ns keeps EN_CORE low through the next edge");
        edges = 1;
        while (!done && edges < 200) begin
            @(posedge clk);
            edges++;
            #1;
        end
        expect_true(edges >= DONE_EDGE - 1 && edges <= DONE_EDGE, $sformatf("search restarts after a 10 ns EN drop: DONE on edge %0d", edges));
        expect_code("search after a 10 ns EN drop", 0.5);

        // EN falls and CLK stops at the same instant
        @(posedge clk);
        #5;
        clk_run = 1'b0;
        en = 1'b0;
        #100;
        expect_true(!en_core && !done, "EN low with CLK stopped powers the core down");
        clk_run = 1'b1;
        idle();

        // Manual mode
        manual = 1'b1;
        manual_code_i = 7'b1001100;
        manual_code_q = 7'b0000111;
        manual_half = 1'b1;
        @(negedge clk);
        en = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        expect_true(en_core && done && code_i == 7'b1001100 && code_q == 7'b0000111 && half && !strobe,
                    "manual mode applies the given code and never strobes");
        manual = 1'b0;
        idle();

        // Sweep of targets, offsets and skew (recorded, not a pass mark)
        worst = 0.0;
        over = 0;
        for (int n = 0; n < 60; n++) begin
            real ti, tq, ei, eq;
            ti = -62.0 + 124.0 * ((n * 37) % 60) / 59.0;
            tq = -62.0 + 124.0 * ((n * 23 + 11) % 60) / 59.0;
            start(ti, tq, 0.0523 * (((n % 3) - 1)), 0.1 * ((n % 5) - 2), -0.1 * ((n % 5) - 2));
            search(edges);
            ei = target_i - level_of(code_i, half);
            eq = target_q - level_of(code_q, half);
            if (ei < 0) ei = -ei;
            if (eq < 0) eq = -eq;
            if (ei > worst) worst = ei;
            if (eq > worst) worst = eq;
            over += (ei > 0.6) + (eq > 0.6);
            idle();
        end
        $display("sweep_worst_lsb = %0.3f", worst);
        $display("sweep_axes_over_0p6 = %0d", over);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
