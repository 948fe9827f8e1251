// lo_ctrl: the logic of lo_synth (lo_synth architecture, "Blocks and ports"; "Modes and sequence").
//
//   ref mclk fdiv g[7:0] rst_n sclk sdi sen -> sdo band[4:0] icp[6:0] hold sel_r sel_d preset[1:0] vco_en
//                                              count_en word[3:0] lock irq
//
// Clock domains:
//   ref   144 MHz: seq, bandsearch, trim, lockdet, locount (lo_count's g sampled each reference period)
//   mclk  the reference's falling edge from pfd_sr (delayed by the tau2 replica when the divider lags): mash111
//   fdiv  the divider's output: refmon, the reference watchdog (DR9)
//   sclk  the serial port: regs (status readable with no reference)
// rst_n is asynchronous; each domain releases it through its own two flops (sclk's block uses it directly:
// sclk runs only inside a frame).
// What leaves the reference domain is registered there; refmon's no_ref (a flop of fdiv's domain) forces
// hold and masks lock at once when the reference stops (DR9).
// settle follows a band change (the search, the lock detector, a tune's vmid window after the search);
// settle_pre a preset change (the trim's other windows, the sequencer's release and the search's start).
// g is lo_count's 8-bit Johnson code (k = 7: cells/lo_count.sp, modulus 16, unit distance).

`timescale 1ns / 1ps

module lo_ctrl
    import lo_ctrl_pkg::*;
(
    input  logic       ref_clk,     // the architecture's `ref` (a keyword of SystemVerilog)
    input  logic       mclk,
    input  logic       fdiv,
    input  logic [7:0] g,
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sdi,
    input  logic       sen,
    output logic       sdo,
    output logic [4:0] band,
    output logic [6:0] icp,
    output logic       hold,
    output logic       sel_r,
    output logic       sel_d,
    output logic [1:0] preset,
    output logic       vco_en,
    output logic       count_en,
    output logic [3:0] word,
    output logic       lock,
    output logic       irq
);

    // ---- resets released per domain ----
    logic rr1, rst_ref_n, mr1, rst_m_n;
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) {rst_ref_n, rr1} <= 2'b00; else {rst_ref_n, rr1} <= {rr1, 1'b1};
    always_ff @(posedge mclk or negedge rst_n)
        if (!rst_n) {rst_m_n, mr1} <= 2'b00; else {rst_m_n, mr1} <= {mr1, 1'b1};

    // ---- register block ----
    logic [23:0] frac, ch_frac;
    logic [3:0]  nint, ch_nint, k_search, k_trim, k_retrim, k_lock, lock_tol;
    logic        frac_en, skew_auto, band_ovr, trim_ovr;
    logic [1:0]  skew_sel;
    logic [4:0]  band_ovr_val, tbl_idx;
    logic [6:0]  trim_ovr_val;
    logic [15:0] trim_k;
    logic [7:0]  settle, settle_pre, lock_timeout, tbl_entry;
    logic        tog_tune, tog_stop, tog_fill, tog_clear;
    logic [23:0] st_status, st_status_seq, st_tune;
    logic        no_ref, frac_err;

    regs u_regs (.sclk, .sen, .sdi, .rst_n, .sdo, .frac, .nint, .frac_en, .skew_auto, .skew_sel, .band_ovr,
                 .band_ovr_val, .trim_ovr, .trim_ovr_val, .k_search, .k_trim, .k_retrim, .trim_k, .settle,
                 .settle_pre, .lock_timeout, .k_lock, .lock_tol, .tbl_idx, .tog_tune, .tog_stop, .tog_fill,
                 .tog_clear,
                 .st_status, .st_tune, .st_entry(tbl_entry), .no_ref);

    // frac_err (mclk's domain) joins the status word; the register block has refused what mash111 would
    always_comb begin
        st_status     = st_status_seq;
        st_status[17] = frac_err;
    end

    // ---- LO counts ----
    logic [3:0] delta;
    locount u_locount (.clk(ref_clk), .rst_n(rst_ref_n), .g, .delta);

    // ---- band search, trim, lock detection ----
    logic          bs_start, bs_abort, bs_fixed, bs_done, bs_no_osc, bs_busy;
    logic [4:0]    bs_band_fixed, bs_band_try, bs_band_sel;
    logic [CW-1:0] tgt_search, bs_count_sel, tgt_lock;
    logic [LW-1:0] bs_lam_sel, tr_c1, tr_c2;
    logic          tr_fill, tr_single, tr_abort, tr_done, tr_no_osc, tr_busy, tr_outer, tr_side_hi;
    logic [4:0]    tr_band, tr_meas_band;
    logic [1:0]    tr_meas_preset;
    logic [7:0]    tr_entry, tr_code;
    logic          ld_run, ld_watch, ld_restart, ld_locked, ld_good, ld_timed_out, ld_slip;
    logic [2:0]    fdiv_gray;

    bandsearch u_bs (.clk(ref_clk), .rst_n(rst_ref_n), .start(bs_start), .abort(bs_abort), .fixed(bs_fixed),
                     .band_fixed(bs_band_fixed), .settle, .k(k_search), .target(tgt_search), .delta,
                     .band_try(bs_band_try), .busy(bs_busy), .done(bs_done), .no_osc(bs_no_osc),
                     .band_sel(bs_band_sel), .count_sel(bs_count_sel), .lam_sel(bs_lam_sel));

    trim u_trim (.clk(ref_clk), .rst_n(rst_ref_n), .fill(tr_fill), .single(tr_single), .abort(tr_abort),
                 .band_single(tr_band), .outer(tr_outer), .side_hi(tr_side_hi), .settle(settle_pre),
                 .settle_band(settle), .kt(k_trim), .krt(k_retrim), .trim_k, .delta,
                 .rd_band(tr_band),
                 .rd_band2(tbl_idx), .rd_entry(tr_entry), .rd_entry2(tbl_entry), .meas_band(tr_meas_band),
                 .meas_preset(tr_meas_preset), .busy(tr_busy), .done(tr_done), .no_osc(tr_no_osc),
                 .c1(tr_c1), .c2(tr_c2), .code(tr_code));

    lockdet u_ld (.clk(ref_clk), .rst_n(rst_ref_n), .run(ld_run), .watch(ld_watch), .restart(ld_restart),
                  .settle, .kl(k_lock), .tol(lock_tol), .timeout(lock_timeout), .target(tgt_lock), .delta,
                  .fdiv_gray, .locked(ld_locked), .good(ld_good), .timed_out(ld_timed_out), .slip(ld_slip));

    // ---- sequencer ----
    logic       mash_run, ch_frac_en, hold_q, lock_q, irq_q, ref_tog;

    seq u_seq (.clk(ref_clk), .rst_n(rst_ref_n), .tog_tune, .tog_stop, .tog_fill, .tog_clear, .frac, .nint,
               .frac_en, .skew_auto, .skew_sel, .band_ovr, .band_ovr_val, .trim_ovr, .trim_ovr_val,
               .k_search, .k_retrim, .k_lock, .trim_k, .no_ref, .bs_start, .bs_abort, .bs_fixed, .bs_band_fixed,
               .tgt_search, .bs_done, .bs_no_osc, .bs_band_try, .bs_band_sel, .bs_lam_sel, .tr_fill,
               .tr_single, .tr_abort, .tr_band, .tr_outer, .tr_side_hi, .tr_done, .tr_no_osc, .tr_meas_band,
               .tr_meas_preset, .tr_c1, .tr_c2, .tr_code, .tr_entry, .ld_run, .ld_watch, .ld_restart, .tgt_lock,
               .ld_locked, .ld_good, .ld_timed_out, .ld_slip, .settle, .settle_pre, .ch_frac, .ch_nint, .mash_run,
               .ch_frac_en, .band, .icp,
               .hold(hold_q), .sel_r, .sel_d, .preset, .vco_en, .count_en, .lock(lock_q), .irq(irq_q),
               .ref_tog, .st_status(st_status_seq), .st_tune);

    // ---- reference watchdog on fdiv (DR9) ----
    refmon u_refmon (.fdiv, .rst_n, .ref_tog, .no_ref, .fdiv_gray);

    assign hold = hold_q | no_ref;
    assign lock = lock_q & ~no_ref;
    assign irq  = irq_q | no_ref;

    // ---- MASH 1-1-1 on mclk (DR1): the channel copied at the tune's start, running from the release ----
    mash111 u_mash (.mclk, .rst_n(rst_m_n), .frac(ch_frac), .nint(ch_nint), .frac_en(mash_run),
                    .word, .frac_err);

endmodule
