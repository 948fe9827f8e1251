// lo_ctrl_tb: harness of the cocotb tests of lo_ctrl around the model's plant (tests/cocotb/test_lo_ctrl.py).
// It adds what Python would make slow or racy: the 144 MHz time base (tick, free-running: the plant's
// reference periods go on while the reference is stopped), the reference gated glitch-free by ref_en, mclk
// as pfd_sr makes it (the reference's falling edge, delayed by the tau2 replica in skew state (0,1), the
// state sampled at the falling edge so that a change makes no extra edge), g applied at tick's falling edge
// (so it stands at the next reference rising edge, as the plant gives it), the fdiv pulses of one period
// scheduled from their times, every output of lo_ctrl packed in one word read at smp (20 ps after tick), and
// the word that the MASH will register at this period's mclk (word_next).

`timescale 1ns / 1ps

module lo_ctrl_tb #(
    parameter real T_REF = 6.944,       // ns, 144 MHz
    parameter real TAU2  = 2.0,         // ns, the tau2 replica of mclk in (0,1)
    parameter real T_SMP = 0.02,        // ns after tick's rising edge
    parameter real T_FDW = 1.0          // ns, fdiv's high time
) (
    input  logic        rst_n,
    input  logic        ref_en,
    input  logic        sclk,
    input  logic        sdi,
    input  logic        sen,
    input  logic [7:0]  g_next,
    input  logic [31:0] fd0,            // fdiv edges of this period, ps after tick's rising edge; all ones: none
    input  logic [31:0] fd1,
    input  logic [31:0] fd2,
    input  logic        go,             // toggled once fd0..fd2 and g_next are written
    output logic        tick,
    output logic        smp,
    output logic        sdo,
    output logic [24:0] ctl,            // {irq, lock, word[3:0], count_en, vco_en, preset[1:0], sel_d, sel_r, hold, icp[6:0], band[4:0]}
    output logic [3:0]  word_next       // the word mash111 registers at this period's mclk (read inside it)
);

    logic ref_clk, ref_en_q, mclk, mclk_d, fdiv, skew01;
    logic [7:0] g;
    logic [4:0] band;
    logic [6:0] icp;
    logic       hold, sel_r, sel_d, vco_en, count_en, lock, irq;
    logic [1:0] preset;
    logic [3:0] word;

    initial begin
        tick     = 1'b0;
        smp      = 1'b0;
        ref_en_q = 1'b1;
        fdiv     = 1'b0;
        g        = 8'hAA;
        skew01   = 1'b0;
    end
    always #(T_REF / 2) tick = ~tick;
    always @(tick) smp <= #(T_SMP) tick;

    always @(negedge tick) begin
        ref_en_q <= ref_en;
        g        <= g_next;
    end
    assign ref_clk = tick & ref_en_q;

    assign #(TAU2) mclk_d = ~ref_clk;
    always @(negedge ref_clk) skew01 <= !sel_r && sel_d;
    assign mclk = skew01 ? mclk_d : ~ref_clk;

    task automatic pulse(input logic [31:0] t_ps);
        real t;
        t = (t_ps > 20) ? (t_ps - 20) / 1000.0 : 0.0;
        #(t) fdiv = 1'b1;
        #(T_FDW) fdiv = 1'b0;
    endtask

    always @(go) begin
        if (fd0 != 32'hFFFFFFFF) fork pulse(fd0); join_none
        if (fd1 != 32'hFFFFFFFF) fork pulse(fd1); join_none
        if (fd2 != 32'hFFFFFFFF) fork pulse(fd2); join_none
    end

    lo_ctrl dut (.ref_clk, .mclk, .fdiv, .g, .rst_n, .sclk, .sdi, .sen, .sdo, .band, .icp, .hold, .sel_r,
                 .sel_d, .preset, .vco_en, .count_en, .word, .lock, .irq);

    assign ctl = {irq, lock, word, count_en, vco_en, preset, sel_d, sel_r, hold, icp, band};
    // mash111 registers `run ? ratio : nint` at mclk; at smp (after the reference's rising edge) its inputs
    // stand for the rest of the period, so this is the word that mclk will take (the plant's `word`)
    assign word_next = dut.u_mash.run ? dut.u_mash.ratio : dut.u_mash.nint;

endmodule
