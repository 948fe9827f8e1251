// seq: the start-up and tune sequencer of lo_ctrl, in the reference domain (lo_synth architecture, "Modes
// and sequence"; design review DR2, DR3, DR8, DR9, DR12; second review case 1).
//
// Power-up: BIAS (1 us for bias_beta's start-up; oscillator off), OSC (oscillator on, 1 us to start), FILL
// (trim table, every band counted at vlo and vhi), IDLE. Tune (TUNE command): SEARCH (band search at vmid),
// TRIM (the chosen band counted again at vlo and vhi and its entry rewritten, so a table filled cold serves
// hot; if the channel's count lies outside that band's vlo..vhi counts, the neighbour on its side is counted
// once more, and NO_BAND if that one does not hold it either (or there is none); TRIM_RANGE if its code is
// out of range; then the preset nearest the lock point is set for the release, RV2: start near lock),
// RELEASE (settle at that preset, then on one reference edge: skew select set, preset released, hold
// released, the MASH started), LOCKWAIT (LOCK_TIMEOUT), LOCKED (a slip is LOST_LOCK: SEARCH again, DR12).
// hold is asserted whenever a preset is active and in every state but LOCKWAIT and LOCKED
// (docs/interfaces.md); the skew select stays (0,0) while the pump holds and is set at the release, not
// before (docs/interfaces.md, the divider stalled in (1,0) with P = 0).
//
// Settling: `settle` follows a band change (the oscillator's band switch and the varactors' bias, briefly);
// `settle_pre` follows a preset change, C1's node (80 pF) charging through the ladder and lpf's switches
// (r_preset about 2 kOhm, tau 0.16 us at ss_hot). The trim's windows each follow a preset change (vlo, then
// vhi) and take settle_pre at lo_ctrl's top; here the release waits settle_pre when its preset differs from
// the trim's last (vhi), and a search waits settle_pre / 2 in all before its first window (the step to vmid
// from the last lock point, at most half the ladder's span, to a few mV: the search's 64-period count
// resolves about 30 mV of vctrl).
//
// Skew direction (DR8, automatic mode): the skew's one-sided charge comes first in the cycle, so it swings
// vcp away from its mean in one direction each cycle: in (0,1) (divider lags by tau2) the reference's flop
// fires tau2 before the divider's, so the up current flows alone first and vcp swings up; in (1,0) (divider
// leads) the down current flows alone first and vcp swings down. Frequency rises with vcp (the pump's charge
// sign of model/blocks.py). A lock point above vmid (the target's count nearer the vhi count than the vlo
// count: with the LO rising with vctrl, the vmid count below the target) sits toward the window's top, so it
// gets (1,0), whose swing lowers vcp; a lock point at or below vmid gets (0,1). The vmid count is read as the
// mean of the vlo and vhi counts of the trim's window (2^k_retrim periods, finer than the search's).
//
// Reference lost (no_ref, refmon in fdiv's domain, two flops here): hold is forced at lo_ctrl's top at once;
// this domain stands still while the reference is away and sees no_ref as it returns: it records NO_REF and
// starts its phase again (OSC and FILL: the start-up from OSC; SEARCH to LOCKED: the tune from SEARCH).
// Failures are sticky bits until CLEAR; irq is any failure or a lock reached since the last CLEAR.

`timescale 1ns / 1ps

module seq
    import lo_ctrl_pkg::*;
#(
    parameter int T_BIAS = 144,        // reference periods: 1 us (bias_beta starts within 1 us)
    parameter int T_OSC  = 144         // 1 us for the oscillator to start
) (
    input  logic          clk,
    input  logic          rst_n,
    // commands (toggles from regs, sclk domain)
    input  logic          tog_tune,
    input  logic          tog_stop,
    input  logic          tog_fill,
    input  logic          tog_clear,
    // settings (quasi-static, from regs)
    input  logic [23:0]   frac,
    input  logic [3:0]    nint,
    input  logic          frac_en,
    input  logic          skew_auto,
    input  logic [1:0]    skew_sel,
    input  logic          band_ovr,
    input  logic [4:0]    band_ovr_val,
    input  logic          trim_ovr,
    input  logic [6:0]    trim_ovr_val,
    input  logic [3:0]    k_search,
    input  logic [3:0]    k_retrim,
    input  logic [3:0]    k_lock,
    // reference lost (fdiv's domain)
    input  logic          no_ref,
    // sub-blocks
    output logic          bs_start,
    output logic          bs_abort,
    output logic          bs_fixed,
    output logic [4:0]    bs_band_fixed,
    output logic [CW-1:0] tgt_search,
    input  logic          bs_done,
    input  logic          bs_no_osc,
    input  logic [4:0]    bs_band_try,
    input  logic [4:0]    bs_band_sel,
    output logic          tr_fill,
    output logic          tr_single,
    output logic          tr_abort,
    output logic [4:0]    tr_band,
    input  logic          tr_done,
    input  logic          tr_no_osc,
    input  logic [4:0]    tr_meas_band,
    input  logic [1:0]    tr_meas_preset,
    input  logic [CW-1:0] tr_c_lo,
    input  logic [CW-1:0] tr_c_hi,
    input  logic [7:0]    tr_entry,      // table[tr_band]
    output logic          ld_run,
    output logic          ld_watch,
    output logic [CW-1:0] tgt_lock,
    input  logic          ld_locked,
    input  logic          ld_timed_out,
    input  logic          ld_slip,
    input  logic [7:0]    settle,
    input  logic [7:0]    settle_pre,
    // the channel as copied at the tune's start (to the MASH)
    output logic [23:0]   ch_frac,
    output logic [3:0]    ch_nint,
    output logic          mash_run,      // fractional MASH running (after the release)
    output logic          ch_frac_en,
    // outputs of lo_ctrl (registered)
    output logic [4:0]    band,
    output logic [6:0]    icp,
    output logic          hold,
    output logic          sel_r,
    output logic          sel_d,
    output logic [1:0]    preset,
    output logic          vco_en,
    output logic          count_en,
    output logic          lock,
    output logic          irq,
    output logic          ref_tog,
    // status
    output logic [23:0]   st_status,
    output logic [23:0]   st_tune
);

    state_t st;
    logic [7:0]  n;                    // wait counter
    logic        filled, tune_pend, lock_evt, trim_flag, retried, near_edge;
    logic        bs_wait;              // SEARCH: C1's node still moving to vmid, the search not started
    logic [5:0]  fails;
    logic [1:0]  skew_ch;              // {sel_r, sel_d} chosen for this tune
    logic [1:0]  pre_rel;              // preset to release from
    logic        ch_skew_auto, ch_band_ovr, ch_trim_ovr;
    logic [4:0]  ch_band_ovr_val;
    logic [6:0]  ch_trim_ovr_val;
    logic [1:0]  rt;                   // ref / 4

    // ---- commands: toggles through two flops, an edge is one command ----
    logic [3:0] c_s1, c_s2, c_s3;
    logic       cmd_tune, cmd_stop, cmd_fill, cmd_clear;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) {c_s1, c_s2, c_s3} <= '0;
        else begin
            c_s1 <= {tog_clear, tog_fill, tog_stop, tog_tune};
            c_s2 <= c_s1;
            c_s3 <= c_s2;
        end
    end
    assign {cmd_clear, cmd_fill, cmd_stop, cmd_tune} = c_s2 ^ c_s3;

    // ---- reference lost, as seen here when the reference returns ----
    logic nr_s1, nr_s2, nr_q;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) {nr_s1, nr_s2, nr_q} <= '0;
        else        {nr_s1, nr_s2, nr_q} <= {no_ref, nr_s1, nr_s2};
    end
    logic ref_back;                    // no_ref fell: the reference is back and steady
    assign ref_back = nr_q && !nr_s2;

    // ---- targets of the channel copied at the tune's start ----
    // registered: their inputs stand through a tune, and the shift and add stay off the counters' paths (the
    // flow's 144 MHz, release 4); a window starts at least `settle` periods after the copy
    logic [CW-1:0] tgt_trim, c_mid_t, d_lo, d_mid, d_hi;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tgt_search <= '0;
            tgt_lock   <= '0;
            tgt_trim   <= '0;
        end else begin
            tgt_search <= target_count(ch_nint, ch_frac, k_search);
            tgt_lock   <= target_count(ch_nint, ch_frac, k_lock);
            tgt_trim   <= target_count(ch_nint, ch_frac, k_retrim);
        end
    end
    // vmid is the ladder's centre (docs/interfaces.md: vlo and vhi symmetric about it), so its count over the
    // trim window is read as the mean of the vlo and vhi counts, finer than the search's shorter window
    assign c_mid_t  = CW'(({1'b0, tr_c_lo} + {1'b0, tr_c_hi}) >> 1);
    function automatic logic [CW-1:0] absdiff(input logic [CW-1:0] a, input logic [CW-1:0] b);
        return (a > b) ? a - b : b - a;
    endfunction
    assign d_lo  = absdiff(tr_c_lo, tgt_trim);
    assign d_mid = absdiff(c_mid_t, tgt_trim);
    assign d_hi  = absdiff(tr_c_hi, tgt_trim);

    // DR12: a lock point keeps a quarter of its band's range from each edge when the channel's count lies
    // within a quarter of the range from the vmid count (reported in TUNE, bit 15; the search cannot do better
    // than the nearest band, so it is not a failure)
    logic [CW-1:0] r_band;
    assign r_band = absdiff(tr_c_hi, tr_c_lo);

    logic no_band, above, over, under;
    assign over    = (tgt_trim > tr_c_lo) && (tgt_trim > tr_c_hi);    // above the band's top: a lower code
    assign under   = (tgt_trim < tr_c_lo) && (tgt_trim < tr_c_hi);    // below its bottom: a higher code
    assign no_band = over || under;
    // the lock point lies above vmid (in vctrl) when the target is nearer the vhi count than the vlo count;
    // this holds whatever the sign of the LO's change with vctrl
    assign above   = (d_hi < d_lo);

    assign tr_band       = (st == S_TRIM) ? band : bs_band_sel;
    assign bs_fixed      = ch_band_ovr;
    assign bs_band_fixed = ch_band_ovr_val;
    logic ch_frac_en_q;
    assign ch_frac_en    = ch_frac_en_q;

    // ---- the sequencer ----
    task automatic fail(input int f);
        go_idle();
        fails[f] <= 1'b1;
        st       <= S_FAIL;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st              <= S_BIAS;
            n               <= 8'(T_BIAS);
            filled          <= 1'b0;
            tune_pend       <= 1'b0;
            lock_evt        <= 1'b0;
            trim_flag       <= 1'b0;
            retried         <= 1'b0;
            near_edge       <= 1'b0;
            bs_wait         <= 1'b0;
            fails           <= '0;
            skew_ch         <= 2'b00;
            pre_rel         <= P_VMID;
            ch_frac         <= '0;
            ch_nint         <= 4'd10;
            ch_frac_en_q    <= 1'b0;
            ch_skew_auto    <= 1'b1;
            ch_band_ovr     <= 1'b0;
            ch_band_ovr_val <= '0;
            ch_trim_ovr     <= 1'b0;
            ch_trim_ovr_val <= '0;
            mash_run        <= 1'b0;
            bs_start        <= 1'b0;
            bs_abort        <= 1'b0;
            tr_fill         <= 1'b0;
            tr_single       <= 1'b0;
            tr_abort        <= 1'b0;
            ld_run          <= 1'b0;
            ld_watch        <= 1'b0;
            band            <= 5'd16;
            icp             <= 7'd20;
            hold            <= 1'b1;
            sel_r           <= 1'b0;
            sel_d           <= 1'b0;
            preset          <= P_VMID;
            vco_en          <= 1'b0;
            count_en        <= 1'b0;
            lock            <= 1'b0;
            irq             <= 1'b0;
            rt              <= '0;
        end else begin
            rt        <= rt + 1'b1;
            bs_start  <= 1'b0;
            bs_abort  <= 1'b0;
            tr_fill   <= 1'b0;
            tr_single <= 1'b0;
            tr_abort  <= 1'b0;
            irq       <= (|fails) | lock_evt;
            if (cmd_clear) begin
                fails    <= '0;
                lock_evt <= 1'b0;
            end

            if (nr_s2) begin
                // the reference is coming back (this domain ran no period while it was away): stand still
                // with the pump held until refmon has seen it steady
                hold     <= 1'b1;
                lock     <= 1'b0;
                sel_r    <= 1'b0;
                sel_d    <= 1'b0;
                mash_run <= 1'b0;
                bs_abort <= 1'b1;
                tr_abort <= 1'b1;
                ld_run   <= 1'b0;
                ld_watch <= 1'b0;
            end else if (ref_back) begin
                fails[F_NO_REF] <= 1'b1;
                case (st)
                    S_OSC, S_FILL: begin
                        st       <= S_OSC;
                        n        <= 8'(T_OSC);
                        preset   <= P_VMID;
                        count_en <= 1'b0;
                        filled   <= 1'b0;
                    end
                    S_SEARCH, S_TRIM, S_RELEASE, S_LOCKWAIT, S_LOCKED: begin
                        tune_pend <= 1'b1;
                        go_idle();
                    end
                    default: ;
                endcase
            end else if (cmd_stop) begin
                tune_pend <= 1'b0;
                if (st != S_BIAS && st != S_OSC && st != S_FILL) go_idle();
            end else if (cmd_fill && st != S_BIAS && st != S_OSC) begin
                go_idle();
                st       <= S_FILL;
                filled   <= 1'b0;
                tr_abort <= 1'b0;
                tr_fill  <= 1'b1;
                vco_en   <= 1'b1;
                count_en <= 1'b1;
            end else if (cmd_tune) begin
                // copy the channel; the register block has refused any bad value
                ch_frac         <= frac;
                ch_nint         <= nint;
                ch_frac_en_q    <= frac_en;
                ch_skew_auto    <= skew_auto;
                skew_ch         <= skew_sel;
                ch_band_ovr     <= band_ovr;
                ch_band_ovr_val <= band_ovr_val;
                ch_trim_ovr     <= trim_ovr;
                ch_trim_ovr_val <= trim_ovr_val;
                tune_pend       <= 1'b1;
                if (st != S_BIAS && st != S_OSC && st != S_FILL) go_idle();
            end else begin
                case (st)
                    S_BIAS: begin
                        if (n == 0) begin
                            st     <= S_OSC;
                            n      <= 8'(T_OSC);
                            vco_en <= 1'b1;
                        end else n <= n - 1'b1;
                    end
                    S_OSC: begin
                        if (n == 0) begin
                            st       <= S_FILL;
                            count_en <= 1'b1;
                            tr_fill  <= 1'b1;
                        end else n <= n - 1'b1;
                    end
                    S_FILL: begin
                        band   <= tr_meas_band;
                        preset <= tr_meas_preset;
                        if (tr_done) begin
                            count_en <= 1'b0;
                            preset   <= P_VMID;
                            if (tr_no_osc) fail(F_NO_OSC);
                            else begin
                                filled <= 1'b1;
                                st     <= S_IDLE;
                            end
                        end
                    end
                    S_IDLE, S_FAIL: begin
                        if (tune_pend && filled) begin
                            tune_pend <= 1'b0;
                            search_start();
                        end
                    end
                    S_SEARCH: begin
                        band <= bs_band_try;
                        if (bs_wait) begin
                            if (n == 0) begin
                                bs_wait  <= 1'b0;
                                bs_start <= 1'b1;
                            end else n <= n - 1'b1;
                        end else if (bs_done) begin
                            if (bs_no_osc) fail(F_NO_OSC);
                            else begin
                                band      <= bs_band_sel;
                                st        <= S_TRIM;
                                tr_single <= 1'b1;
                                retried   <= 1'b0;
                            end
                        end
                    end
                    S_TRIM: begin
                        preset <= tr_meas_preset;
                        if (tr_done) begin
                            trim_flag <= tr_entry[7];
                            near_edge <= ({d_mid, 2'b00} > {2'b00, r_band});
                            icp       <= ch_trim_ovr ? ch_trim_ovr_val : tr_entry[6:0];
                            if (ch_skew_auto) skew_ch <= above ? 2'b10 : 2'b01;
                            // the preset nearest the lock point
                            if (d_lo <= d_mid && d_lo <= d_hi) pre_rel <= P_VLO;
                            else if (d_hi <= d_mid)            pre_rel <= P_VHI;
                            else                               pre_rel <= P_VMID;
                            // the trim ends at vhi: a release from vlo or vmid waits for C1's node
                            n        <= (d_hi <= d_mid && !(d_lo <= d_mid && d_lo <= d_hi)) ? settle : settle_pre;
                            count_en <= 1'b0;
                            if (tr_no_osc)                          fail(F_NO_OSC);
                            else if (no_band && !retried && !ch_band_ovr &&
                                     !(over && band == 5'd0) && !(under && band == 5'd31)) begin
                                // the search's count (2^k_search periods) picked the wrong one of two
                                // neighbours: the one on the target's side, counted again, once
                                retried   <= 1'b1;
                                band      <= over ? band - 1'b1 : band + 1'b1;
                                tr_single <= 1'b1;
                                count_en  <= 1'b1;
                            end
                            else if (no_band)                       fail(F_NO_BAND);
                            else if (tr_entry[7] && !ch_trim_ovr)   fail(F_TRIM_RANGE);
                            else                                    st <= S_RELEASE;
                        end
                    end
                    S_RELEASE: begin
                        preset <= pre_rel;
                        if (n == 0) begin
                            // one reference edge: skew set, preset and hold released, MASH started
                            st       <= S_LOCKWAIT;
                            preset   <= P_REL;
                            hold     <= 1'b0;
                            {sel_r, sel_d} <= skew_ch;
                            mash_run <= ch_frac_en_q;
                            count_en <= 1'b1;
                            ld_run   <= 1'b1;
                        end else n <= n - 1'b1;
                    end
                    S_LOCKWAIT: begin
                        if (ld_locked) begin
                            st       <= S_LOCKED;
                            lock     <= 1'b1;
                            lock_evt <= 1'b1;
                            ld_run   <= 1'b0;
                            ld_watch <= 1'b1;
                            count_en <= 1'b0;
                        end else if (ld_timed_out) begin
                            go_idle();
                            fail(F_LOCK_TIMEOUT);
                        end
                    end
                    S_LOCKED: begin
                        if (ld_slip) begin
                            fails[F_LOST_LOCK] <= 1'b1;
                            go_idle();
                            search_start();
                        end
                    end
                    default: go_idle();
                endcase
            end
        end
    end

    // a search from the held state at vmid: the band search's first window waits `settle` itself; the rest of
    // settle_pre / 2 is waited here first
    task automatic search_start();
        st       <= S_SEARCH;
        count_en <= 1'b1;
        bs_wait  <= 1'b1;
        n        <= ({1'b0, settle_pre[7:1]} > settle) ? {1'b0, settle_pre[7:1]} - settle : 8'd0;
    endtask

    // back to the held state of IDLE: pump held at vmid, skew (0,0), MASH stopped, detectors off
    task automatic go_idle();
        st       <= S_IDLE;
        hold     <= 1'b1;
        preset   <= P_VMID;
        sel_r    <= 1'b0;
        sel_d    <= 1'b0;
        mash_run <= 1'b0;
        count_en <= 1'b0;
        lock     <= 1'b0;
        ld_run   <= 1'b0;
        ld_watch <= 1'b0;
        bs_abort <= 1'b1;
        tr_abort <= 1'b1;
        bs_wait  <= 1'b0;
    endtask

    assign ref_tog   = rt[1];
    assign st_status = {6'd0, 1'b0, (st >= S_SEARCH && st <= S_LOCKED), 3'd0, fails, filled, 1'b0, lock, st};
    assign st_tune   = {8'd0, near_edge, trim_flag, sel_r, sel_d, icp, band};

endmodule
