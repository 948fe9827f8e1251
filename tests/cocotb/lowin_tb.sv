// lowin_tb: rtl/lowin.sv on a steady LO of r ck cycles a reference period, phase theta at the window's first
// sample, for tests/test_trim_rule.py (the lambda count against model/linear.py's lam_count).
// Plusargs: r, theta (reals), k. Prints "count N" and "lam N".

`timescale 1ns / 1ps

module lowin_tb;
    import lo_ctrl_pkg::*;

    logic clk = 0, rst_n = 0, start = 0;
    logic [3:0] delta = 0;
    logic busy, done;
    logic [CW-1:0] count;
    logic [LW-1:0] lam;
    real r, phase;
    integer k, n;

    lowin dut (.clk, .rst_n, .start, .abort(1'b0), .settle(8'd3), .k(k[3:0]), .delta, .busy, .done, .count, .lam);

    always #3.472 clk = ~clk;

    // delta is registered at a period's start and summed at its end, as locount hands it to lowin: the window's
    // first period (the first of W_COUNT) takes the cycles from its first sample on
    always @(posedge clk) begin
        if (dut.st == 2'd2 || (dut.st == 2'd1 && dut.n == 0)) begin
            delta <= 4'($rtoi($floor(phase + r) - $floor(phase)));
            phase = phase + r;
        end
    end

    initial begin
        if (!$value$plusargs("r=%f", r)) r = 10.2;
        if (!$value$plusargs("theta=%f", phase)) phase = 0.0;
        if (!$value$plusargs("k=%d", k)) k = 8;
        repeat (3) @(posedge clk);
        rst_n = 1;
        @(posedge clk);
        start <= 1;
        @(posedge clk);
        start <= 0;
        n = 0;
        while (!done && n < 5000) begin
            @(posedge clk);
            n = n + 1;
        end
        if (!done) $fatal(1, "lowin_tb: no done");
        $display("count %0d", count);
        $display("lam %0d", lam);
        $finish;
    end
endmodule
