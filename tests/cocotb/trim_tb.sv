// trim_tb: rtl/trim.sv (with its rtl/lowin.sv) on an LO of given frequencies at vlo, vmid and vhi, for
// tests/test_trim_rule.py. The LO's phase runs on from period to period (cycles of ck per reference period:
// +r_lo, +r_mid, +r_hi as the trim's preset stands; +r_mid at rest), delta is the whole cycles each period adds
// (locount's output), as lo_count and locount give it.
// Plusargs: r_lo r_mid r_hi (reals), theta (the phase at the start), krt, kt, trim_k, outer, side_hi, fill.
// Prints "c1 N", "c2 N", "code N" after a single; "entry B N" for every band after a fill.

`timescale 1ns / 1ps

module trim_tb;
    import lo_ctrl_pkg::*;

    logic clk = 0, rst_n = 0, fill = 0, single = 0;
    logic [3:0] delta;
    logic [4:0] meas_band;
    logic [1:0] meas_preset;
    logic busy, done, no_osc;
    logic [LW-1:0] c1, c2;
    logic [7:0] code, rd_entry, rd_entry2;
    logic [4:0] rd_band2 = 0;
    real r_lo, r_mid, r_hi, phase, r;
    integer krt, kt, trim_k, outer, side_hi, do_fill, n;

    trim dut (.clk, .rst_n, .fill, .single, .abort(1'b0), .band_single(5'd7), .outer(outer[0]),
              .side_hi(side_hi[0]), .settle(8'd16), .settle_band(8'd8), .kt(kt[3:0]), .krt(krt[3:0]),
              .trim_k(trim_k[15:0]), .delta, .rd_band(5'd7), .rd_band2, .rd_entry, .rd_entry2, .meas_band,
              .meas_preset, .busy, .done, .no_osc, .c1, .c2, .code);

    always #3.472 clk = ~clk;

    // the LO: this period's whole cycles, at the preset that stands
    always @(posedge clk) begin
        r = (meas_preset == P_VLO) ? r_lo : (meas_preset == P_VHI) ? r_hi : r_mid;
        delta <= 4'($rtoi($floor(phase + r) - $floor(phase)));
        phase = phase + r;
        if (phase > 1.0e6) phase = phase - 1.0e6;
    end

    initial begin
        if (!$value$plusargs("r_lo=%f", r_lo)) r_lo = 10.1;
        if (!$value$plusargs("r_mid=%f", r_mid)) r_mid = 10.2;
        if (!$value$plusargs("r_hi=%f", r_hi)) r_hi = 10.3;
        if (!$value$plusargs("theta=%f", phase)) phase = 0.0;
        if (!$value$plusargs("krt=%d", krt)) krt = 8;
        if (!$value$plusargs("kt=%d", kt)) kt = 9;
        if (!$value$plusargs("trim_k=%d", trim_k)) trim_k = 6258;
        if (!$value$plusargs("outer=%d", outer)) outer = 0;
        if (!$value$plusargs("side_hi=%d", side_hi)) side_hi = 0;
        if (!$value$plusargs("fill=%d", do_fill)) do_fill = 0;
        delta = 0;
        repeat (4) @(posedge clk);
        rst_n = 1;
        repeat (2) @(posedge clk);
        if (do_fill) fill <= 1; else single <= 1;
        @(posedge clk);
        fill <= 0;
        single <= 0;
        n = 0;
        while (!done && n < 200000) begin
            @(posedge clk);
            n = n + 1;
        end
        if (!done) $fatal(1, "trim_tb: no done");
        @(posedge clk);
        if (do_fill) begin
            $display("c1 %0d", c1);
            $display("c2 %0d", c2);
            for (int b = 0; b < 32; b++) begin
                rd_band2 = 5'(b);
                #1 $display("entry %0d %0d", b, rd_entry2);
            end
        end else begin
            $display("c1 %0d", c1);
            $display("c2 %0d", c2);
            $display("code %0d", code);
        end
        $display("no_osc %0d", no_osc);
        $display("periods %0d", n);
        $finish;
    end
endmodule
