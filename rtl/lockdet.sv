// lockdet: lock and loss-of-lock detection (DR12).
//
// Lock (while `run`, the sequencer's lock wait): lo_count runs; windows of 2^kl reference periods are
// counted one after another and a window is good when its count is within `tol` of the channel's target
// (the MASH's phase error is under two LO periods and a sample is off by one count at most, so a locked loop
// reads within 3). `locked` rises after NGOOD good windows in a row (3 x 128 periods, 2.7 us, by default).
// Timeout: `timeout` x 64 reference periods after `run` rose without lock: LOCK_TIMEOUT. `good` pulses at each
// good window; `restart` clears the run of good windows and starts a new window, the timeout running on.
//
// Loss of lock (while `watch`, locked): lo_count is off in lock (its power), so the detector counts cycle
// slips instead: refmon counts fdiv's rising edges in a 3-bit Gray code in fdiv's domain; here it is
// synchronised and compared with a count of the reference's edges. In lock both run at 144 MHz and their
// difference stands still within one count (the synchroniser's sampling and the MASH's phase excursion,
// under 0.2 reference periods); a drift that the loop can no longer follow (its lock point pushed out of the
// pump's window, DR12) makes the LO slip whole reference periods, and a difference two or more away from its
// value at lock is a slip: LOST_LOCK, and the sequencer searches again.

`timescale 1ns / 1ps

module lockdet
    import lo_ctrl_pkg::*;
#(
    parameter int NGOOD = 3
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          run,          // lock wait: lo_count on, windows counted
    input  logic          watch,        // locked: slip watch
    input  logic          restart,      // one-period pulse while `run`
    input  logic [7:0]    settle,
    input  logic [3:0]    kl,           // lock window 2^kl
    input  logic [3:0]    tol,          // counts
    input  logic [7:0]    timeout,      // x 64 reference periods
    input  logic [CW-1:0] target,       // the channel's count over 2^kl
    input  logic [3:0]    delta,
    input  logic [2:0]    fdiv_gray,    // from refmon, fdiv's domain
    output logic          locked,       // one-period pulse
    output logic          good,         // one-period pulse: a window within tol
    output logic          timed_out,    // one-period pulse
    output logic          slip          // one-period pulse
);

    // ---- frequency windows ----
    logic          win_start, win_done, win_busy, run_q;
    logic [CW-1:0] win_count;
    logic [2:0]    n_good;
    logic [13:0]   t_left;

    lowin u_win (.clk, .rst_n, .start(win_start), .abort(!run), .settle, .k(kl), .delta,
                 .busy(win_busy), .done(win_done), .count(win_count), .lam());

    logic [CW-1:0] err;
    assign err = (win_count > target) ? win_count - target : target - win_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run_q     <= 1'b0;
            win_start <= 1'b0;
            n_good    <= '0;
            t_left    <= '0;
            locked    <= 1'b0;
            good      <= 1'b0;
            timed_out <= 1'b0;
        end else begin
            run_q     <= run;
            win_start <= 1'b0;
            locked    <= 1'b0;
            good      <= 1'b0;
            timed_out <= 1'b0;
            if (run && !run_q) begin                         // lock wait begins
                n_good    <= '0;
                t_left    <= {timeout, 6'd0};
                win_start <= 1'b1;
            end else if (run) begin
                if (t_left == 14'd1) timed_out <= 1'b1;
                if (t_left != 0) t_left <= t_left - 1'b1;
                if (restart) begin
                    n_good    <= '0;
                    win_start <= 1'b1;
                end else if (win_done) begin
                    if (err <= CW'(tol)) begin
                        good <= 1'b1;
                        if (n_good == 3'(NGOOD - 1)) begin
                            locked <= (t_left > 14'd1);
                            n_good <= '0;
                        end else n_good <= n_good + 1'b1;
                    end else n_good <= '0;
                    win_start <= 1'b1;                        // windows back to back (settle counts too)
                end
            end
        end
    end

    // ---- slip watch ----
    logic [2:0] fg_s1, fg_s2, fbin, rcnt, d0, dd;
    logic       watch_q;

    function automatic logic [2:0] gray2bin(input logic [2:0] gv);
        return {gv[2], gv[2] ^ gv[1], gv[2] ^ gv[1] ^ gv[0]};
    endfunction

    assign fbin = gray2bin(fg_s2);
    assign dd   = fbin - rcnt - d0;                           // modulo 8, 0 at lock

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fg_s1   <= '0;
            fg_s2   <= '0;
            rcnt    <= '0;
            d0      <= '0;
            watch_q <= 1'b0;
            slip    <= 1'b0;
        end else begin
            fg_s1   <= fdiv_gray;
            fg_s2   <= fg_s1;
            rcnt    <= rcnt + 1'b1;
            watch_q <= watch;
            slip    <= 1'b0;
            if (watch && !watch_q)
                d0 <= fbin - rcnt;                            // the difference at lock
            else if (watch && watch_q && !(dd == 3'd0 || dd == 3'd1 || dd == 3'd7))
                slip <= 1'b1;
        end
    end

endmodule
