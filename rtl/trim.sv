// trim: the pump-current trim table (DR3) and its measurements.
//
// Rule (lo_synth architecture, "Loop, calibration and budgets"; design review DR3): the bandwidth goes as
// Icp R1 Kvco; vhi - vlo = I_unit R_ladder with the ladder of the same rppd as R1, so the code that holds
//     (20 + code) (f(vhi) - f(vlo)) = K
// makes the bandwidth go as R1 / R_ladder, free of Kvco, I_unit and rppd spread. In counts over 2^kt
// reference periods, d = C(vhi) - C(vlo) = (f(vhi) - f(vlo)) / 2 x 2^kt / f_ref, so
//     code = round(K_kt / d) - 20,   K_kt = trim_k x 2^kt / 1024,
// with trim_k the rule's constant over 1024 periods (6084 for K = 1.711 GHz, the loop bench's K_TRIM).
// An entry whose code falls outside 0..127 (or d = 0) keeps the nearest code and its range flag: a tune
// that lands on it stops with TRIM_RANGE (design review DR3: no corner's table may saturate).
// d is taken as |C(vhi) - C(vlo)|, whatever the sign of the LO's change with vctrl.
//
// fill:   every band 0..31 counted at vlo and vhi, its entry written (power-up; at most 1 ms: 32 x 2 x
//         (settle + 2^kt) periods, 0.24 ms at kt = 9).
// single: one band counted again at vlo and vhi over 2^krt periods (each tune, second review case 1: a table
//         filled cold and used hot), its entry rewritten; c_lo and c_hi stay for the sequencer's range check
//         (NO_BAND). The tune's window is shorter than the fill's (256 against 512 periods by default: 3.6 us
//         of the 20 us lock time instead of 7.3 us), so its count error is larger: d is off by one count at
//         most, 1/d: at the rule's f(vhi) - f(vlo) = 28.5 MHz (code 40) d is 25 counts over 256 periods (4 %)
//         and 51 over 512 (2 %, DR3's 3 % budget).
// Division: restoring, one quotient bit a reference period (19 periods).

`timescale 1ns / 1ps

module trim
    import lo_ctrl_pkg::*;
(
    input  logic          clk,
    input  logic          rst_n,
    input  logic          fill,          // one-period pulses
    input  logic          single,
    input  logic          abort,
    input  logic [4:0]    band_single,
    input  logic [7:0]    settle,
    input  logic [3:0]    kt,            // window 2^kt of the fill, 6..11
    input  logic [3:0]    krt,           // window 2^krt of a tune's count again, 6..11
    input  logic [15:0]   trim_k,        // the rule's constant over 1024 periods
    input  logic [3:0]    delta,
    input  logic [4:0]    rd_band,       // table look-up (sequencer)
    input  logic [4:0]    rd_band2,      // table read-back (register block)
    output logic [7:0]    rd_entry,      // {range flag, code}
    output logic [7:0]    rd_entry2,
    output logic [4:0]    meas_band,     // band and preset to drive while busy
    output logic [1:0]    meas_preset,
    output logic          busy,
    output logic          done,          // one-period pulse
    output logic          no_osc,        // valid with done: a window counted no LO
    output logic [CW-1:0] c_lo,          // last single's counts over 2^krt
    output logic [CW-1:0] c_hi
);

    typedef enum logic [2:0] {T_IDLE, T_LO, T_HI, T_DIV, T_WRITE} tst_t;
    tst_t st;
    logic        all;                    // filling every band
    logic [7:0]  table_q [32];

    logic          win_start, win_done, win_busy;
    logic [CW-1:0] win_count;

    logic [3:0] kw;                    // the window in use
    assign kw = all ? kt : krt;

    lowin u_win (.clk, .rst_n, .start(win_start), .abort, .settle, .k(kw), .delta,
                 .busy(win_busy), .done(win_done), .count(win_count));

    assign rd_entry  = table_q[rd_band];
    assign rd_entry2 = table_q[rd_band2];
    assign busy      = (st != T_IDLE);

    // ---- divider: q = floor((2 K + d) / (2 d)) = round(K / d) ----
    logic [18:0] num, quo;
    logic [17:0] den;
    logic [18:0] rem;
    logic [4:0]  i;
    logic [17:0] kk;
    logic [CW-1:0] d_new;              // |C(vhi) - C(vlo)| as the vhi window ends
    logic [18:0] r;

    assign kk    = (kw >= 4'd10) ? (18'(trim_k) << (kw - 4'd10)) : (18'(trim_k) >> (4'd10 - kw));
    assign d_new = (win_count >= c_lo) ? win_count - c_lo : c_lo - win_count;
    assign r     = {rem[17:0], num[i]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st          <= T_IDLE;
            all         <= 1'b0;
            meas_band   <= '0;
            meas_preset <= P_VMID;
            win_start   <= 1'b0;
            done        <= 1'b0;
            no_osc      <= 1'b0;
            c_lo        <= '0;
            c_hi        <= '0;
            num         <= '0;
            den         <= '0;
            rem         <= '0;
            quo         <= '0;
            i           <= '0;
            for (int b = 0; b < 32; b++) table_q[b] <= 8'h80;    // flagged until measured
        end else begin
            win_start <= 1'b0;
            done      <= 1'b0;
            if (fill || single) begin                     // a start restarts
                all         <= fill;
                meas_band   <= fill ? 5'd0 : band_single;
                meas_preset <= P_VLO;
                no_osc      <= 1'b0;
                win_start   <= 1'b1;
                st          <= T_LO;
            end else if (abort) begin
                st <= T_IDLE;
            end else begin
                case (st)
                    T_LO: if (win_done) begin
                        c_lo        <= win_count;
                        meas_preset <= P_VHI;
                        win_start   <= 1'b1;
                        st          <= T_HI;
                    end
                    T_HI: if (win_done) begin
                        c_hi     <= win_count;
                        num      <= {kk, 1'b0} + 19'(d_new);
                        den      <= {1'b0, d_new, 1'b0};
                        rem      <= '0;
                        quo      <= '0;
                        i        <= 5'd18;
                        st       <= T_DIV;
                    end
                    T_DIV: begin                          // bit i of the quotient
                        if (r >= 19'(den)) begin
                            rem    <= r - 19'(den);
                            quo[i] <= 1'b1;
                        end else rem <= r;
                        if (i == 0) st <= T_WRITE;
                        else i <= i - 1'b1;
                    end
                    T_WRITE: begin
                        if (den == 0 || quo < 19'd20)
                            table_q[meas_band] <= {1'b1, 7'd0};
                        else if (quo > 19'd147)
                            table_q[meas_band] <= {1'b1, 7'd127};
                        else
                            table_q[meas_band] <= {1'b0, 7'(quo - 19'd20)};
                        if ((c_lo < (CW'(1) << kw)) || (c_hi < (CW'(1) << kw))) begin
                            no_osc <= 1'b1;
                            st     <= T_IDLE;
                            done   <= 1'b1;
                        end else if (all && meas_band != 5'd31) begin
                            meas_band   <= meas_band + 1'b1;
                            meas_preset <= P_VLO;
                            win_start   <= 1'b1;
                            st          <= T_LO;
                        end else begin
                            st   <= T_IDLE;
                            done <= 1'b1;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
