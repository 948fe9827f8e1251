// locount: lo_count's Johnson code into LO cycles per reference period (DR2).
//
// lo_count (cells/lo_count.sp) is an 8-stage Johnson counter of ck = f_LO, modulus 16, unit distance: at most
// one of g7..g0 moves per LO cycle, so a sample taken while a bit moves is off by one count at most and the
// error does not accumulate. Two flops take g into the reference domain (one bit in flight: no invalid
// code). Decoding (cells/lo_count.sp): j_k = g_k XOR (k odd); count = ones(j) if j7 = 0, else 16 - ones(j).
// delta = count(n) - count(n-1) mod 16: the LO cycles of one reference period, at most 11.2 at 1.61 GHz,
// so the modulo-16 difference is unambiguous. While count_en is low lo_count stands at count 0: delta 0.

`timescale 1ns / 1ps

module locount (
    input  logic       clk,        // ref
    input  logic       rst_n,      // reference domain reset
    input  logic [7:0] g,          // lo_count, asynchronous to ref
    output logic [3:0] delta       // LO cycles in the last reference period
);

    function automatic logic [3:0] johnson_count(input logic [7:0] gv);
        logic [7:0] j;
        logic [3:0] ones;
        j = gv ^ 8'hAA;
        ones = 4'(j[0]) + 4'(j[1]) + 4'(j[2]) + 4'(j[3]) + 4'(j[4]) + 4'(j[5]) + 4'(j[6]) + 4'(j[7]);
        return j[7] ? 4'(5'd16 - 5'(ones)) : ones;
    endfunction

    logic [7:0] g_s1, g_s2;    // synchroniser
    logic [3:0] cnt_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            g_s1  <= 8'hAA;        // count 0
            g_s2  <= 8'hAA;
            cnt_q <= '0;
            delta <= '0;
        end else begin
            g_s1  <= g;
            g_s2  <= g_s1;
            cnt_q <= johnson_count(g_s2);
            delta <= johnson_count(g_s2) - cnt_q;      // modulo 16
        end
    end

endmodule
