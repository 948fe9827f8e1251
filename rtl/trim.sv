// trim: the pump-current trim (DR3): the table filled at power-up, and each tune's count of its band again.
//
// Rule (lo_synth architecture, "Loop, calibration and budgets"; design review DR3): the bandwidth goes as
// Icp R1 Kvco; vhi - vlo = I_unit R_ladder with the ladder of the same rppd as R1, so the code that holds
//     (20 + code) d = K,   d the LO's change over the ladder, f(vhi) - f(vlo),
// makes the bandwidth go as R1 / R_ladder, free of Kvco, I_unit and rppd spread. The MOS varactors' gain is
// not flat over the window (it peaks near vmid at tt and ff_cold and falls across the window at ss_hot), so a
// lock point in an outer quarter of the ladder (within a quarter of its range of vlo or vhi) takes the chord
// of the half that holds it instead, d = 2 |f(end) - f(vmid)| (doc/failures.md, bandwidth at ff_cold;
// model/linear.py, trim_setting). In lambda counts over 2^k reference periods (rtl/lowin.sv: the count with
// four fractional bits), d = |C2 - C1| or 2 |C2 - C1| and
//     code = round(K16 / d) - 20,   K16 = trim_k x 2^(k-6),
// with trim_k the rule's constant in whole counts over 1024 periods (6258 for K = 1.76 GHz).
// An entry or code outside 0..127 (or d = 0) keeps the nearest code and its range flag: a tune that lands on
// it stops with TRIM_RANGE (design review DR3: no corner's table may saturate).
//
// fill:   every band 0..31 counted at vlo and vhi over 2^kt periods, its entry written with the whole ladder's
//         code (power-up; at most 1 ms: 32 x 2 x (settle + 2^kt) periods, 0.28 ms at kt = 9). The sequencer
//         reads an entry as the band's ladder range, K16 / (20 + code), to place a lock point (rtl/seq.sv).
// single: one band counted again over 2^krt periods (each tune: design review SR1, a table filled cold and
//         used hot), in the half the sequencer names:
//           inner (outer = 0): vlo, then vhi (each after settle_pre); the whole ladder's code, the entry
//                              rewritten with it;
//           outer (outer = 1): vmid (after `settle` only: the search left the preset at vmid), then the end
//                              on the lock point's side (side_hi: vhi, else vlo; after settle_pre); twice the
//                              half's chord; the entry (the whole ladder's code) stays.
//         c1 and c2 (the two windows' lambda counts) and the code (with its range flag) stay for the
//         sequencer. Two windows of 2^8 periods as the first rule's: inner 2 x (128 + 256) periods with the
//         default PSETTLE (5.3 us of the 20 us lock time), outer 32 + 256 + 128 + 256 (4.6 us), and the release
//         from the outer quarter's end (the trim's last preset) waits SETTLE only.
// Division: restoring, one quotient bit a reference period, the quotient's low 8 bits only (8 periods): a
// quotient of 256 or more is out of range anyway (over 147).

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
    input  logic          outer,         // with single: count vmid and one end (the outer quarter's half)
    input  logic          side_hi,       // with single and outer: that end is vhi
    input  logic [7:0]    settle,        // after a preset change (settle_pre)
    input  logic [7:0]    settle_band,   // after a change of band alone (an outer single's vmid window)
    input  logic [3:0]    kt,            // window 2^kt of the fill, 6..11
    input  logic [3:0]    krt,           // window 2^krt of a tune's count again, 6..11
    input  logic [15:0]   trim_k,        // the rule's constant over 1024 periods
    input  logic [3:0]    delta,
    input  logic [4:0]    rd_band,       // table look-up (sequencer)
    input  logic [4:0]    rd_band2,      // table read-back (register block)
    output logic [7:0]    rd_entry,      // {range flag, code}
    output logic [7:0]    rd_entry2,
    output logic [4:0]    meas_band,     // band and preset to drive while busy (vmid at rest)
    output logic [1:0]    meas_preset,
    output logic          busy,
    output logic          done,          // one-period pulse
    output logic          no_osc,        // valid with done: a window counted no LO
    output logic [LW-1:0] c1,            // the last single's lambda counts over 2^krt: inner vlo, vhi;
    output logic [LW-1:0] c2,            //   outer vmid, the end
    output logic [7:0]    code           // the last single's {range flag, code}
);

    typedef enum logic [2:0] {T_IDLE, T_W1, T_W2, T_DIV, T_WRITE} tst_t;
    tst_t st;
    logic        all;                    // filling every band
    logic        half;                   // this single counts a half (outer)
    logic        side_q;                 // and that half's end is vhi
    logic [7:0]  table_q [32];

    logic          win_start, win_busy, win_done;
    logic [CW-1:0] win_count;
    logic [LW-1:0] win_lam;
    logic [7:0]    win_settle;

    logic [3:0] kw;                    // the window in use
    assign kw = all ? kt : krt;

    lowin u_win (.clk, .rst_n, .start(win_start), .abort, .settle(win_settle), .k(kw), .delta,
                 .busy(win_busy), .done(win_done), .count(win_count), .lam(win_lam));

    assign rd_entry  = table_q[rd_band];
    assign rd_entry2 = table_q[rd_band2];
    assign busy      = (st != T_IDLE);

    // ---- divider: q = floor((2 K16 + d) / (2 d)) = round(K16 / d) ----
    localparam int NB = 23;            // 2 K16 + d: K16 <= 65535 x 2^5, d < 2^21
    logic [NB-1:0] num, quo, num_c, den_c;
    logic [NB-1:0] den;
    logic [NB:0]   rem, r;
    logic [2:0]    i;
    logic [NB-1:0] kk;
    logic [LW-1:0] d_win;              // |C2 - C1| as the second window ends
    logic [LW:0]   d_new;

    assign kk    = (kw >= 4'd6) ? (NB'(trim_k) << (kw - 4'd6)) : (NB'(trim_k) >> (4'd6 - kw));
    assign d_win = (win_lam >= c1) ? win_lam - c1 : c1 - win_lam;
    assign d_new = half ? {d_win, 1'b0} : {1'b0, d_win};
    assign num_c = {kk[NB-2:0], 1'b0} + NB'(d_new);
    assign den_c = NB'({d_new, 1'b0});
    assign r     = {rem[NB-1:0], num[i]};

    logic [LW-1:0] floor_lam;          // one LO cycle a reference period: under it, no LO
    assign floor_lam = LW'(1) << (kw + 4'd4);

    logic [7:0] ent;                   // the division's code with its range flag
    assign ent = (den == 0 || quo < NB'(20)) ? {1'b1, 7'd0} :
                 (quo > NB'(147))            ? {1'b1, 7'd127} : {1'b0, 7'(quo - NB'(20))};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st          <= T_IDLE;
            all         <= 1'b0;
            half        <= 1'b0;
            side_q      <= 1'b0;
            meas_band   <= '0;
            meas_preset <= P_VMID;
            win_start   <= 1'b0;
            win_settle  <= '0;
            done        <= 1'b0;
            no_osc      <= 1'b0;
            c1          <= '0;
            c2          <= '0;
            code        <= 8'h80;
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
                half        <= single && outer;
                side_q      <= side_hi;
                meas_band   <= fill ? 5'd0 : band_single;
                meas_preset <= (single && outer) ? P_VMID : P_VLO;
                win_settle  <= (single && outer) ? settle_band : settle;
                no_osc      <= 1'b0;
                win_start   <= 1'b1;
                st          <= T_W1;
            end else if (abort) begin
                st          <= T_IDLE;
                meas_preset <= P_VMID;
            end else begin
                case (st)
                    T_W1: if (win_done) begin
                        c1          <= win_lam;
                        meas_preset <= (half && !side_q) ? P_VLO : P_VHI;
                        win_settle  <= settle;
                        win_start   <= 1'b1;
                        st          <= T_W2;
                    end
                    T_W2: if (win_done) begin
                        c2  <= win_lam;
                        num <= num_c;
                        den <= den_c;
                        quo <= '0;
                        i   <= 3'd7;
                        if ((num_c >> 8) >= den_c) begin       // 256 or more (or d = 0): out of range
                            quo <= '1;
                            st  <= T_WRITE;
                        end else begin                          // the remainder before bit 7: under den
                            rem <= (NB+1)'(num_c >> 8);
                            st  <= T_DIV;
                        end
                    end
                    T_DIV: begin                          // bit i of the quotient
                        if (r >= (NB+1)'(den)) begin
                            rem    <= r - (NB+1)'(den);
                            quo[i] <= 1'b1;
                        end else rem <= r;
                        if (i == 0) st <= T_WRITE;
                        else i <= i - 1'b1;
                    end
                    T_WRITE: begin
                        if (!half) table_q[meas_band] <= ent;
                        code <= ent;
                        if ((c1 < floor_lam) || (c2 < floor_lam)) begin
                            no_osc      <= 1'b1;
                            st          <= T_IDLE;
                            meas_preset <= P_VMID;
                            done        <= 1'b1;
                        end else if (all && meas_band != 5'd31) begin
                            meas_band   <= meas_band + 1'b1;
                            meas_preset <= P_VLO;
                            win_settle  <= settle;
                            win_start   <= 1'b1;
                            st          <= T_W1;
                        end else begin
                            st          <= T_IDLE;
                            meas_preset <= P_VMID;
                            done        <= 1'b1;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
