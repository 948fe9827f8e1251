// lo_ctrl_reset_tb: every output of lo_ctrl known after reset (Icarus, no cocotb; tests/test_logic.py).
//
// The inputs are driven to known levels; ref and mclk run; fdiv, sclk and lo_count's g stand still (the
// oscillator is off at power-up). rst_n is low from time 0 for four reference periods, then high. Every output
// is checked for x or z at each reference edge from the second period of reset on, for 400 periods (past the
// bias wait into the oscillator's start), and sdo through a read of STATUS on sclk. Any unknown bit is a
// $fatal (vvp's exit code is then non-zero); the last line is "reset test: PASS, N checks".

`timescale 1ns / 1ps

module lo_ctrl_reset_tb;

    logic       ref_clk = 1'b0, fdiv = 1'b0, rst_n = 1'bx, sclk = 1'b0, sdi = 1'b0, sen = 1'bx;
    logic [7:0] g = 8'hAA;
    logic       mclk;
    logic       sdo, hold, sel_r, sel_d, vco_en, count_en, lock, irq;
    logic [4:0] band;
    logic [6:0] icp;
    logic [1:0] preset;
    logic [3:0] word;
    int         checks = 0;

    always #3.472 ref_clk = ~ref_clk;
    assign mclk = ~ref_clk;

    lo_ctrl dut (.ref_clk, .mclk, .fdiv, .g, .rst_n, .sclk, .sdi, .sen, .sdo, .band, .icp, .hold, .sel_r,
                 .sel_d, .preset, .vco_en, .count_en, .word, .lock, .irq);

    task automatic check(input string when);
        logic [30:0] all;
        all = {sdo, band, icp, hold, sel_r, sel_d, preset, vco_en, count_en, word, lock, irq};
        checks++;
        if ($isunknown(all))
            $fatal(1, "reset test: unknown output %s at %0t ns: sdo %b band %b icp %b hold %b sel %b%b preset %b vco_en %b count_en %b word %b lock %b irq %b",
                   when, $time, sdo, band, icp, hold, sel_r, sel_d, preset, vco_en, count_en, word, lock, irq);
    endtask

    initial begin
        logic [31:0] frame;
        logic [23:0] rd;
        #1 {rst_n, sen} = 2'b00;
        repeat (1) @(posedge ref_clk);
        #1 check("in reset");
        repeat (3) @(posedge ref_clk);
        #1 check("in reset");
        rst_n = 1'b1;
        repeat (400) begin
            @(posedge ref_clk);
            #1 check("after reset");
        end
        // a read of STATUS on sclk: sdo known at every bit
        frame = {1'b1, 7'h10, 24'd0};
        sen = 1'b1;
        for (int i = 31; i >= 0; i--) begin
            sdi = frame[i];
            #20;
            if (i < 24) rd[i] = sdo;
            check("during a STATUS read");
            sclk = 1'b1;
            #20;
            sclk = 1'b0;
        end
        sen = 1'b0;
        #20 check("after the read");
        if ($isunknown(rd)) $fatal(1, "reset test: STATUS read %b", rd);
        $display("reset test: STATUS %h, state %0d", rd, rd[3:0]);
        $display("reset test: PASS, %0d checks", checks);
        $finish;
    end

endmodule
