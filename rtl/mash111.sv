// mash111: 24-bit MASH 1-1-1 sigma-delta modulator for the multi-modulus divider (lo_synth).
//
// Frequency plan: N = f_LO / 144 MHz = nint + frac / 2^24, nint = 10, frac up to 0.42 x 2^24.
// The divider ratio is word = nint + y, y in -3..+4, so 7..14 for nint = 10.
//
// Dither: a fixed LSB. The three accumulators are 25 bits wide, one bit below the 24-bit fraction,
// and the first one adds x = 2 frac + 1, an odd input, so the first stage never settles into a short
// cycle (the sequence length is the accumulators' full 2^25 period for every fraction, no idle tones).
// The price is a constant offset of half a fraction LSB: mean(y) = (frac + 1/2) / 2^24, that is
// +4.3 Hz at the LO (144 MHz / 2^25). The Python twin (model/mash111.py) matches bit for bit.
//
// Equations, one clock a sample n (error-feedback MASH, each stage adds the previous stage's sum):
//   s1[n] = acc1[n-1] + x          c1[n] = carry of s1, acc1[n] = s1 mod 2^25
//   s2[n] = acc2[n-1] + acc1[n]    c2[n] = carry,        acc2[n] = s2 mod 2^25
//   s3[n] = acc3[n-1] + acc2[n]    c3[n] = carry,        acc3[n] = s3 mod 2^25
//   y[n]  = c1[n] + (c2[n] - c2[n-1]) + (c3[n] - 2 c3[n-1] + c3[n-2])
//
// Timing (architecture, "Timing of the MASH word", DR1): everything runs on mclk rising, and `word`
// is a register, so it changes one flop delay after mclk rises and is stable for the rest of the
// reference period; the retime flops take it from there.
//
// Modes and refusals:
//   frac_en = 0: integer mode, word = nint, the MASH held in its reset state (so the next
//                fractional start is the same as after a reset).
//   frac_err = 1 when the setting is refused; the word then holds nint and the MASH is held:
//                fractional mode: frac > 0.42 x 2^24, or nint + (-3..+4) leaves 7..14 (nint != 10);
//                integer mode:    nint outside 7..14.
// frac, nint and frac_en are register settings, quasi-static in the mclk domain (the register
// block changes them only while the loop is not locked).

`timescale 1ns / 1ps

module mash111 #(
    parameter int FRAC_BITS = 24,
    parameter int ACC_BITS  = FRAC_BITS + 1,            // one dither bit below the fraction
    parameter logic [FRAC_BITS-1:0] FRAC_MAX = 24'd7046430,  // floor(0.42 x 2^24)
    parameter logic [3:0] RATIO_MIN = 4'd7,              // MMD ratios in use
    parameter logic [3:0] RATIO_MAX = 4'd14
) (
    input  logic                 mclk,
    input  logic                 rst_n,
    input  logic [FRAC_BITS-1:0] frac,
    input  logic [3:0]           nint,
    input  logic                 frac_en,
    output logic [3:0]           word,
    output logic                 frac_err
);

    // ---- refusal of a bad setting ----------------------------------------------------------------
    logic frac_bad, ratio_bad, refused, run;

    assign frac_bad  = frac > FRAC_MAX;
    // fractional: nint - 3 >= RATIO_MIN and nint + 4 <= RATIO_MAX; integer: nint itself in range
    assign ratio_bad = frac_en ? ({1'b0, nint} < {1'b0, RATIO_MIN} + 5'd3) ||
                                 ({1'b0, nint} + 5'd4 > {1'b0, RATIO_MAX})
                               : (nint < RATIO_MIN) || (nint > RATIO_MAX);
    assign refused   = (frac_en && frac_bad) || ratio_bad;
    assign run       = frac_en && !refused;

    // ---- the three accumulators --------------------------------------------------------------------
    logic [ACC_BITS-1:0] acc1, acc2, acc3;
    logic [ACC_BITS-1:0] x;
    logic [ACC_BITS:0]   s1, s2, s3;          // one carry bit above each accumulator
    logic                c1, c2, c3;
    logic                c2_d, c3_d, c3_dd;   // c2[n-1], c3[n-1], c3[n-2]

    assign x  = {frac, 1'b1};                 // 2 frac + 1: the fixed LSB dither
    assign s1 = {1'b0, acc1} + {1'b0, x};
    assign s2 = {1'b0, acc2} + {1'b0, s1[ACC_BITS-1:0]};
    assign s3 = {1'b0, acc3} + {1'b0, s2[ACC_BITS-1:0]};
    assign c1 = s1[ACC_BITS];
    assign c2 = s2[ACC_BITS];
    assign c3 = s3[ACC_BITS];

    // ---- noise-cancelling combination, y in -3..+4 (4-bit two's complement) ------------------------
    logic signed [3:0] y;
    assign y = $signed({3'b0, c1})
             + $signed({3'b0, c2}) - $signed({3'b0, c2_d})
             + $signed({3'b0, c3}) - $signed({2'b0, c3_d, 1'b0}) + $signed({3'b0, c3_dd});

    logic [3:0] ratio;
    assign ratio = nint + y;                  // mod 16: 7..14 when nint = 10

    // ---- registers: state and the output word, all on mclk rising ---------------------------------
    always_ff @(posedge mclk or negedge rst_n) begin
        if (!rst_n) begin
            acc1     <= '0;
            acc2     <= '0;
            acc3     <= '0;
            c2_d     <= 1'b0;
            c3_d     <= 1'b0;
            c3_dd    <= 1'b0;
            word     <= 4'd10;
            frac_err <= 1'b0;
        end else begin
            frac_err <= refused;
            if (run) begin
                acc1  <= s1[ACC_BITS-1:0];
                acc2  <= s2[ACC_BITS-1:0];
                acc3  <= s3[ACC_BITS-1:0];
                c2_d  <= c2;
                c3_d  <= c3;
                c3_dd <= c3_d;
                word  <= ratio;
            end else begin
                // integer mode or refused setting: word = nint, MASH held in its reset state
                acc1  <= '0;
                acc2  <= '0;
                acc3  <= '0;
                c2_d  <= 1'b0;
                c3_d  <= 1'b0;
                c3_dd <= 1'b0;
                word  <= nint;
            end
        end
    end

endmodule
