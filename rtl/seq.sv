// seq: the start-up and tune sequencer of lo_ctrl, in the reference domain (lo_synth architecture, "Modes
// and sequence"; design review DR2, DR3, DR8, DR9, DR12, SR1).
//
// Power-up: BIAS (1 us for bias_beta's start-up; oscillator off), OSC (oscillator on, 1 us to start), FILL
// (trim table, every band counted at vlo and vhi), IDLE. Tune (TUNE command): SEARCH (band search at vmid),
// TRIM (the chosen band counted again, so a table filled cold serves hot: at vlo and vhi, its entry
// rewritten, when the lock point lies in the ladder's inner half; at vmid and the end on its side when it
// lies in an outer quarter, below; if the channel's count lies beyond the band's counts, the neighbour on its
// side is counted once more at vlo and vhi, and NO_BAND if that one does not hold it either (or there is
// none); TRIM_RANGE if the code is out of range; then the preset nearest the lock point is set for the
// release, RV2: start near lock),
// RELEASE (settle at that preset, then on one reference edge: preset released, hold released, the MASH
// started), LOCKWAIT (the loop acquires at (0,0); the lock detector's first good window sets the chosen
// skew and starts its count of good windows again; LOCK_TIMEOUT), LOCKED (a slip is LOST_LOCK: SEARCH
// again, DR12). hold is asserted whenever a preset is active and in every state but LOCKWAIT and LOCKED
// (doc/interfaces.md); the skew select stays (0,0) while the pump holds (doc/interfaces.md, the divider
// stalled in (1,0) with P = 0).
//
// Acquisition at (0,0): while a skewed loop slips cycles, an edge that meets the other flop's tau2 reset is
// lost, and the detector's mean current takes the sign of the skew's one-sided pulse whichever way the LO is
// off. Released at an unlucky phase, a skewed loop could run to the window's edge and stay there. (0,0)
// pulls toward the channel from any phase. After a good window (within the lock tolerance over 2^k_lock
// periods) the loop is near lock, and the move to the skewed lock point is a phase step of tau2 that the
// loop follows.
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
// gets (1,0), whose swing lowers vcp; a lock point at or below vmid gets (0,1). The vmid count is the trim's
// own when it counted vmid (an outer quarter), else the mean of its vlo and vhi counts (the trim's window,
// 2^k_retrim periods, finer than the search's).
//
// The trim's chord (DR3; rtl/trim.sv, model/linear.py trim_setting): the varactors' gain is not flat across the
// window, so a lock point in an outer quarter of the ladder takes the gain of its half. Where it lies is read
// as the search ends, from the chosen band's lambda count at vmid (C(vmid), 2^k_search periods) and its table
// entry, whose code stands for the ladder's range in the same counts, K16 / (20 + code):
//     outer quarter  <=>  4 |C_t - C(vmid)| (20 + code) > K16 = trim_k 2^(k_search - 6),
// on the vhi side when C_t > C(vmid) (the LO rises with vctrl: the loop's own polarity). The boundary is read
// to within the search count's few tenths of a count (about a sixth of the quarter's width); a lock point
// near it takes either chord, both near its gain there. The counted half also sets the release's preset:
// the end, when nearer than vmid, is the trim's last preset and waits `settle` only.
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
    input  logic [15:0]   trim_k,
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
    input  logic [LW-1:0] bs_lam_sel,    // the chosen band's lambda count at vmid over 2^k_search
    output logic          tr_fill,
    output logic          tr_single,
    output logic          tr_abort,
    output logic [4:0]    tr_band,
    output logic          tr_outer,      // with tr_single: count vmid and one end
    output logic          tr_side_hi,    //   that end vhi
    input  logic          tr_done,
    input  logic          tr_no_osc,
    input  logic [4:0]    tr_meas_band,
    input  logic [1:0]    tr_meas_preset,
    input  logic [LW-1:0] tr_c1,         // the trim's lambda counts over 2^k_retrim: inner C(vlo), C(vhi);
    input  logic [LW-1:0] tr_c2,         //   outer C(vmid), C(end)
    input  logic [7:0]    tr_code,       // the single's {range flag, code}
    input  logic [7:0]    tr_entry,      // table[tr_band]
    output logic          ld_run,
    output logic          ld_watch,
    output logic          ld_restart,
    output logic [CW-1:0] tgt_lock,
    input  logic          ld_locked,
    input  logic          ld_good,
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
    logic        skew_pend;            // LOCKWAIT: acquiring at (0,0), the chosen skew not yet set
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
    logic [LW-1:0] tgt_trim, tgt_zone;       // lambda counts over 2^k_retrim and 2^k_search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tgt_search <= '0;
            tgt_lock   <= '0;
            tgt_trim   <= '0;
            tgt_zone   <= '0;
        end else begin
            tgt_search <= target_count(ch_nint, ch_frac, k_search);
            tgt_lock   <= target_count(ch_nint, ch_frac, k_lock);
            tgt_trim   <= target_lam(ch_nint, ch_frac, k_retrim);
            tgt_zone   <= target_lam(ch_nint, ch_frac, k_search);
        end
    end
    function automatic logic [LW-1:0] absdiff(input logic [LW-1:0] a, input logic [LW-1:0] b);
        return (a > b) ? a - b : b - a;
    endfunction

    // ---- where the lock point lies (the trim's chord), as the search ends ----
    logic [LW-1:0] dz;
    logic [LW+9:0] zprod, k16s;
    logic          zone_outer, zone_hi;
    assign dz         = absdiff(bs_lam_sel, tgt_zone);
    assign zprod      = (LW+10)'({dz, 2'b00}) * (LW+10)'(8'd20 + {1'b0, tr_entry[6:0]});
    assign k16s       = (k_search >= 4'd6) ? ((LW+10)'(trim_k) << (k_search - 4'd6))
                                           : ((LW+10)'(trim_k) >> (4'd6 - k_search));
    assign zone_outer = zprod > k16s;
    assign zone_hi    = tgt_zone > bs_lam_sel;

    // ---- the trim's counts: inner c1 = C(vlo), c2 = C(vhi); outer c1 = C(vmid), c2 = C(end) ----
    // vmid is the ladder's centre (doc/interfaces.md: vlo and vhi symmetric about it), so after an inner count
    // its count is read as the mean of the vlo and vhi counts
    logic [LW-1:0] c_mid_t, d_1, d_2, d_mid, r_band;
    assign c_mid_t = tr_outer ? tr_c1 : LW'(({1'b0, tr_c1} + {1'b0, tr_c2}) >> 1);
    assign d_1     = absdiff(tr_c1, tgt_trim);
    assign d_2     = absdiff(tr_c2, tgt_trim);
    assign d_mid   = absdiff(c_mid_t, tgt_trim);
    assign r_band  = absdiff(tr_c2, tr_c1);         // inner: the ladder's range; outer: its half

    // DR12: a lock point keeps a quarter of its band's range from each edge when the channel's count lies
    // within a quarter of the range from the vmid count (reported in TUNE, bit 15; the search cannot do better
    // than the nearest band, so it is not a failure)
    logic no_band, above, over, under, near;
    // beyond the band's top (a lower code) or bottom (a higher code); outer: beyond the counted end only (a
    // target a little on the other side of vmid lies inside the band)
    assign over    = tr_outer ? (tr_side_hi && tgt_trim > tr_c2) : ((tgt_trim > tr_c1) && (tgt_trim > tr_c2));
    assign under   = tr_outer ? (!tr_side_hi && tgt_trim < tr_c2) : ((tgt_trim < tr_c1) && (tgt_trim < tr_c2));
    assign no_band = over || under;
    // the lock point lies above vmid (in vctrl): inner, the target nearer the vhi count than the vlo count
    // (whatever the sign of the LO's change with vctrl); outer, above the vmid count
    assign above   = tr_outer ? (tgt_trim > tr_c1) : (d_2 < d_1);
    assign near    = tr_outer ? ({d_mid, 1'b0} > {1'b0, r_band}) : ({d_mid, 2'b00} > {2'b00, r_band});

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
            skew_pend       <= 1'b0;
            ld_restart      <= 1'b0;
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
            tr_outer        <= 1'b0;
            tr_side_hi      <= 1'b0;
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
            ld_restart <= 1'b0;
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
                ch_frac         <= frac_en ? frac : '0;    // integer mode: N = NINT, FRAC left unused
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
                                band       <= bs_band_sel;
                                st         <= S_TRIM;
                                tr_single  <= 1'b1;
                                tr_outer   <= zone_outer;
                                tr_side_hi <= zone_hi;
                                retried    <= 1'b0;
                            end
                        end
                    end
                    S_TRIM: begin
                        // the trim's presets while it counts (vmid at its rest); at its end the last one stands
                        // until the release's
                        if (!tr_done) preset <= tr_meas_preset;
                        if (tr_done) begin
                            trim_flag <= tr_code[7];
                            near_edge <= near;
                            icp       <= ch_trim_ovr ? ch_trim_ovr_val : tr_code[6:0];
                            if (ch_skew_auto) skew_ch <= above ? 2'b10 : 2'b01;
                            // the preset nearest the lock point; the trim's last preset (inner vhi, outer the
                            // end) waits `settle` only, another waits for C1's node
                            if (tr_outer) begin
                                pre_rel <= (d_2 <= d_mid) ? (tr_side_hi ? P_VHI : P_VLO) : P_VMID;
                                n       <= (d_2 <= d_mid) ? settle : settle_pre;
                            end else begin
                                if (d_1 <= d_mid && d_1 <= d_2) pre_rel <= P_VLO;
                                else if (d_2 <= d_mid)          pre_rel <= P_VHI;
                                else                            pre_rel <= P_VMID;
                                n <= (d_2 <= d_mid && !(d_1 <= d_mid && d_1 <= d_2)) ? settle : settle_pre;
                            end
                            count_en <= 1'b0;
                            if (tr_no_osc)                          fail(F_NO_OSC);
                            else if (no_band && !retried && !ch_band_ovr &&
                                     !(over && band == 5'd0) && !(under && band == 5'd31)) begin
                                // the search's count (2^k_search periods) picked the wrong one of two
                                // neighbours: the one on the target's side, counted again at vlo and vhi, once
                                retried   <= 1'b1;
                                band      <= over ? band - 1'b1 : band + 1'b1;
                                tr_single <= 1'b1;
                                tr_outer  <= 1'b0;
                                count_en  <= 1'b1;
                            end
                            else if (no_band)                       fail(F_NO_BAND);
                            else if (tr_code[7] && !ch_trim_ovr)    fail(F_TRIM_RANGE);
                            else                                    st <= S_RELEASE;
                        end
                    end
                    S_RELEASE: begin
                        preset <= pre_rel;
                        if (n == 0) begin
                            // one reference edge: preset and hold released, MASH started; the loop acquires
                            // at (0,0)
                            st        <= S_LOCKWAIT;
                            preset    <= P_REL;
                            hold      <= 1'b0;
                            skew_pend <= (skew_ch != 2'b00);
                            mash_run  <= ch_frac_en_q;
                            count_en <= 1'b1;
                            ld_run   <= 1'b1;
                        end else n <= n - 1'b1;
                    end
                    S_LOCKWAIT: begin
                        if (skew_pend && ld_good) begin
                            // the first good window: the chosen skew, and the lock's windows counted anew
                            {sel_r, sel_d} <= skew_ch;
                            skew_pend      <= 1'b0;
                            ld_restart     <= 1'b1;
                        end else if (ld_locked && !skew_pend) begin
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
        skew_pend <= 1'b0;
    endtask

    assign ref_tog   = rt[1];
    assign st_status = {6'd0, 1'b0, (st >= S_SEARCH && st <= S_LOCKED), 3'd0, fails, filled, 1'b0, lock, st};
    assign st_tune   = {8'd0, near_edge, trim_flag, sel_r, sel_d, icp, band};

endmodule
