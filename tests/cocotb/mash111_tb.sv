// mash111_tb: test harness for the cocotb tests of mash111. It adds only what Python would make
// slow: the 144 MHz mclk itself, and a count of cycles and a sum of words since count_en rose, so a
// mean over millions of cycles costs one read. The DUT's other ports pass through by name.

`timescale 1ns / 1ps

module mash111_tb #(
    parameter real T_MCLK = 6.944               // ns, 144 MHz
) (
    output logic        mclk,
    input  logic        rst_n,
    input  logic [23:0] frac,
    input  logic [3:0]  nint,
    input  logic        frac_en,
    input  logic        count_en,   // clears the counters while low
    output logic [3:0]  word,
    output logic        frac_err,
    output logic [63:0] word_sum,   // sum of the words that the edges while count_en made
    output logic [63:0] cycles
);

    initial mclk = 1'b0;
    always #(T_MCLK / 2) mclk = ~mclk;

    mash111 dut (
        .mclk    (mclk),
        .rst_n   (rst_n),
        .frac    (frac),
        .nint    (nint),
        .frac_en (frac_en),
        .word    (word),
        .frac_err(frac_err)
    );

    // word changes just after mclk rising; sample it on mclk falling, as the retime flops would
    always_ff @(negedge mclk) begin
        if (!count_en) begin
            word_sum <= '0;
            cycles   <= '0;
        end else begin
            word_sum <= word_sum + 64'(word);
            cycles   <= cycles + 1;
        end
    end

endmodule
