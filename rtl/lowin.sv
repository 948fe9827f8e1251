// lowin: one counting window of the LO (DR2, DR3): wait `settle` reference periods after the band or preset
// moved (the preset's switches, the varactors' AC-coupled gate bias and the two-flop synchroniser), then sum
// locount's delta over 2^k reference periods. One instance per user (search, trim, lock detector).
//
// Two readings of the window:
//   count  the LO cycles from the window's first sample to its last (whole cycles: off by up to one);
//   lam    the lambda count: phi_j the cycles from the first sample to sample j (j = 0..2^k - 1), the sum of
//          the second half's phi_j less the first half's, M = 2^(k-1): M^2 f_LO / f_ref for a steady LO, read
//          as the count over 2^k periods with four fractional bits (>> (k - 6)). Each phi_j is off by under a
//          cycle, and these errors average over the window wherever the LO's phase moves against the
//          reference's from sample to sample: under 0.15 of a count over 2^8 periods at most LO frequencies,
//          whatever the LO's phase at the start, but a count or more where f_LO lies within about
//          f_ref / 2^k of a multiple of f_ref (or of f_ref / 2, f_ref / 3: 1440, 1512, 1488 MHz, ...; the
//          model's lam_reading). The trim reads lam: a half ladder's chord is 11 to 15 counts over 2^8
//          periods, where one count is 7 to 9 %.

`timescale 1ns / 1ps

module lowin
    import lo_ctrl_pkg::*;
(
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,      // one-period pulse; a start while busy restarts the window
    input  logic          abort,      // back to idle
    input  logic [7:0]    settle,     // reference periods before counting
    input  logic [3:0]    k,          // window 2^k reference periods, 4..11
    input  logic [3:0]    delta,
    output logic          busy,
    output logic          done,       // one-period pulse, count valid from then until the next start
    output logic [CW-1:0] count,
    output logic [LW-1:0] lam         // valid with done, like count
);

    typedef enum logic [1:0] {W_IDLE, W_SETTLE, W_COUNT} wst_t;
    wst_t       st;
    logic [11:0] n;                    // periods left in the phase
    logic [CW-1:0] acc;                // phi_j: cycles since the window's first sample
    logic signed [LW+7:0] lsum;        // -(first half's phi) + (second half's phi): |.| < 11.2 x 1024^2 < 2^24
    logic signed [LW+7:0] lend;
    logic [11:0] half;
    assign half = 12'(13'd1 << (k - 4'd1));
    assign lend = lsum + (LW+8)'(acc);  // the last sample's phi joins the second half

    assign busy = (st != W_IDLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st    <= W_IDLE;
            n     <= '0;
            acc   <= '0;
            count <= '0;
            lam   <= '0;
            lsum  <= '0;
            done  <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                st <= W_IDLE;
            end else if (start) begin
                st   <= W_SETTLE;
                n    <= {4'd0, settle};
                acc  <= '0;
                lsum <= '0;
            end else begin
                case (st)
                    W_SETTLE: if (n == 0) begin
                                  st <= W_COUNT;
                                  n  <= 12'((13'd1 << k) - 13'd1);
                              end else n <= n - 1'b1;
                    W_COUNT: begin             // this period's sample: phi = acc (before this period's delta)
                        acc  <= acc + CW'(delta);
                        lsum <= (n >= half) ? lsum - (LW+8)'(acc) : lsum + (LW+8)'(acc);
                        if (n == 0) begin
                            st    <= W_IDLE;
                            count <= acc + CW'(delta);
                            lam   <= (k >= 4'd6) ? LW'(lend >>> (k - 4'd6)) : LW'(lend <<< (4'd6 - k));
                            done  <= 1'b1;
                        end else n <= n - 1'b1;
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
