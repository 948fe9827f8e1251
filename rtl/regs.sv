// regs: the serial register block of lo_ctrl, clocked by sclk (readable with no reference, DR9).
//
// Frame (sen high for exactly 32 sclk rising edges, MSB first; sdi sampled on sclk rising):
//     bit 31 R (1 read, 0 write), bits 30..24 address, bits 23..0 data.
// A read shifts the register's 24 bits out on sdo, changing just after the rising edges 8 to 31, so the host
// samples bit 23 - n at rising edge 9 + n. A write takes effect at the 32nd rising edge; a frame cut short
// (sen low earlier) does nothing. sen low (or the reset) clears the bit count.
// A write is checked against the register's range and the other settings (lo_synth architecture, "Modes and
// sequence": a fraction beyond 0.42, a ratio outside 7..14, ...); a refused write changes nothing and leaves
// its code in STATUS.reg_err until CLEAR: 1 unknown address, 2 value out of range, 3 conflicts with another
// setting (integer and mode), 4 read-only register, 5 no single command.
// Settings cross to the reference domain as they stand (quasi-static: the sequencer copies the channel's
// settings when a tune starts, two reference periods after the command's toggle); commands cross as toggles.
// Status comes from the reference domain through two sclk flops (quasi-static fields, read while they stand).
// The register map is doc/registers.md.

`timescale 1ns / 1ps

module regs
    import lo_ctrl_pkg::*;
#(
    parameter logic [23:0] FRAC_MAX = 24'd7046430        // floor(0.42 x 2^24), as mash111
) (
    input  logic        sclk,
    input  logic        sen,
    input  logic        sdi,
    input  logic        rst_n,
    output logic        sdo,
    // settings (to the reference domain)
    output logic [23:0] frac,
    output logic [3:0]  nint,
    output logic        frac_en,
    output logic        skew_auto,
    output logic [1:0]  skew_sel,         // {sel_r, sel_d}
    output logic        band_ovr,
    output logic [4:0]  band_ovr_val,
    output logic        trim_ovr,
    output logic [6:0]  trim_ovr_val,
    output logic [3:0]  k_search,
    output logic [3:0]  k_trim,
    output logic [3:0]  k_retrim,
    output logic [15:0] trim_k,
    output logic [7:0]  settle,
    output logic [7:0]  settle_pre,       // after a preset change (C1's node through the ladder)
    output logic [7:0]  lock_timeout,
    output logic [3:0]  k_lock,
    output logic [3:0]  lock_tol,
    output logic [4:0]  tbl_idx,
    // commands, as toggles
    output logic        tog_tune,
    output logic        tog_stop,
    output logic        tog_fill,
    output logic        tog_clear,
    // status (reference domain, and no_ref from fdiv's)
    input  logic [23:0] st_status,        // STATUS bits 23..0 from the sequencer, reg_err and no_ref added here
    input  logic [23:0] st_tune,
    input  logic [7:0]  st_entry,
    input  logic        no_ref
);

    localparam logic [6:0] A_CTRL = 7'h00, A_FRAC = 7'h01, A_NINT = 7'h02, A_MODE = 7'h03, A_SKEW = 7'h04,
                           A_BAND = 7'h05, A_TRIM = 7'h06, A_WSRCH = 7'h07, A_WTRIM = 7'h08,
                           A_TRIMK = 7'h09, A_SETTLE = 7'h0A, A_LOCKTO = 7'h0B, A_LOCKW = 7'h0C,
                           A_WRETRIM = 7'h0D, A_PSETTLE = 7'h0E,
                           A_STATUS = 7'h10, A_TUNE = 7'h11, A_TBLIDX = 7'h12, A_TBLDAT = 7'h13,
                           A_ID = 7'h7F;
    localparam logic [23:0] ID = 24'h105A02;            // lo_synth, register map 2

    // ---- shift registers ----
    logic [4:0]  bitc;                 // rising edges seen in this frame
    logic [30:0] sh;                   // bits in so far
    logic [23:0] sh_o;
    logic        rd;                   // this frame reads
    logic [2:0]  reg_err;

    // status through two sclk flops
    logic [23:0] stat_s1, stat_s2, tune_s1, tune_s2;
    logic [7:0]  ent_s1, ent_s2;
    logic        nr_s1, nr_s2;

    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            {stat_s1, stat_s2, tune_s1, tune_s2} <= '0;
            {ent_s1, ent_s2, nr_s1, nr_s2}       <= '0;
        end else begin
            stat_s1 <= st_status; stat_s2 <= stat_s1;
            tune_s1 <= st_tune;   tune_s2 <= tune_s1;
            ent_s1  <= st_entry;  ent_s2  <= ent_s1;
            nr_s1   <= no_ref;    nr_s2   <= nr_s1;
        end
    end

    // STATUS: [3:0] state, [4] lock, [5] no_ref now, [6] table filled, [12:7] failures (NO_REF, NO_OSC,
    // NO_BAND, TRIM_RANGE, LOCK_TIMEOUT, LOST_LOCK), [15:13] reg_err, [16] tune active, [17] frac_err
    logic [23:0] status_word;
    always_comb begin
        status_word        = stat_s2;
        status_word[5]     = nr_s2;
        status_word[7]     = stat_s2[7] | nr_s2;            // NO_REF while it lasts, and after (sequencer)
        status_word[15:13] = reg_err;
    end

    function automatic logic [23:0] rdata(input logic [6:0] a);
        case (a)
            A_FRAC:   return frac;
            A_NINT:   return {20'd0, nint};
            A_MODE:   return {23'd0, frac_en};
            A_SKEW:   return {21'd0, skew_auto, skew_sel};
            A_BAND:   return {18'd0, band_ovr, band_ovr_val};
            A_TRIM:   return {16'd0, trim_ovr, trim_ovr_val};
            A_WSRCH:  return {20'd0, k_search};
            A_WTRIM:  return {20'd0, k_trim};
            A_WRETRIM: return {20'd0, k_retrim};
            A_TRIMK:  return {8'd0, trim_k};
            A_SETTLE: return {16'd0, settle};
            A_PSETTLE: return {16'd0, settle_pre};
            A_LOCKTO: return {16'd0, lock_timeout};
            A_LOCKW:  return {16'd0, lock_tol, k_lock};
            A_STATUS: return status_word;
            A_TUNE:   return tune_s2;
            A_TBLIDX: return {19'd0, tbl_idx};
            A_TBLDAT: return {16'd0, ent_s2};
            A_ID:     return ID;
            default:  return 24'd0;
        endcase
    endfunction

    // ---- write check: 0 accepted, else the refusal code ----
    function automatic logic [2:0] wcheck(input logic [6:0] a, input logic [23:0] v);
        case (a)
            A_CTRL:   return (v == 24'd8 || v == 24'd1 || v == 24'd2 || v == 24'd4) ? 3'd0 : 3'd5;
            A_FRAC:   return (v <= FRAC_MAX) ? 3'd0 : 3'd2;
            A_NINT:   return (v > 24'd15 || v < 24'd7 || v > 24'd14) ? 3'd2 :
                             (frac_en && v != 24'd10) ? 3'd3 : 3'd0;   // fractional: 10 + (-3..+4) in 7..14
            A_MODE:   return (v > 24'd1) ? 3'd2 : (v[0] && nint != 4'd10) ? 3'd3 : 3'd0;
            A_SKEW:   return (v <= 24'd4) ? 3'd0 : 3'd2;               // 0..3 manual {sel_r, sel_d}, 4 auto
            A_BAND:   return (v <= 24'd63) ? 3'd0 : 3'd2;
            A_TRIM:   return (v <= 24'd255) ? 3'd0 : 3'd2;
            A_WSRCH:  return (v >= 24'd4 && v <= 24'd9) ? 3'd0 : 3'd2;
            A_WTRIM:  return (v >= 24'd6 && v <= 24'd11) ? 3'd0 : 3'd2;
            A_WRETRIM: return (v >= 24'd6 && v <= 24'd11) ? 3'd0 : 3'd2;
            A_TRIMK:  return (v >= 24'd256 && v <= 24'd65535) ? 3'd0 : 3'd2;
            A_SETTLE: return (v >= 24'd8 && v <= 24'd255) ? 3'd0 : 3'd2;
            A_PSETTLE: return (v >= 24'd8 && v <= 24'd255) ? 3'd0 : 3'd2;
            A_LOCKTO: return (v >= 24'd2 && v <= 24'd255) ? 3'd0 : 3'd2;
            A_LOCKW:  return (v[23:8] == 0 && v[3:0] >= 4'd5 && v[3:0] <= 4'd10 && v[7:4] != 0) ? 3'd0 : 3'd2;
            A_TBLIDX: return (v <= 24'd31) ? 3'd0 : 3'd2;
            A_STATUS, A_TUNE, A_TBLDAT, A_ID: return 3'd4;
            default:  return 3'd1;
        endcase
    endfunction

    logic [31:0] frame;
    logic [6:0]  waddr;
    logic [23:0] wval;
    logic [2:0]  werr;
    assign frame = {sh, sdi};
    assign waddr = frame[30:24];
    assign wval  = frame[23:0];
    assign werr  = wcheck(waddr, wval);

    logic frame_n;                     // no frame: sen low, or the reset
    assign frame_n = sen & rst_n;
    always_ff @(posedge sclk or negedge frame_n) begin
        if (!frame_n) bitc <= '0;
        else          bitc <= bitc + 1'b1;
    end

    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            sh           <= '0;
            sh_o         <= '0;
            rd           <= 1'b0;
            reg_err      <= '0;
            frac         <= '0;                // N = 10.000
            nint         <= 4'd10;
            frac_en      <= 1'b1;
            skew_auto    <= 1'b1;
            skew_sel     <= 2'b00;
            band_ovr     <= 1'b0;
            band_ovr_val <= '0;
            trim_ovr     <= 1'b0;
            trim_ovr_val <= '0;
            k_search     <= 4'd6;              // 64 periods, 0.44 us a decision (DR2)
            k_trim       <= 4'd9;              // 512 periods: the fill's count of f(vhi) - f(vlo), 2 % at code 40 (DR3)
            k_retrim     <= 4'd8;              // 256 periods: a tune's count again, 4 % at code 40, 3.6 us
            trim_k       <= 16'd6258;          // (20 + code) d = 1.76 GHz over 1024 periods (rtl/trim.sv)
            settle       <= 8'd32;             // 0.22 us after a band change (the oscillator's band switch)
            settle_pre   <= PSETTLE_RST;       // after a preset change: C1's node through the ladder (lo_ctrl_pkg)
            lock_timeout <= 8'd32;             // 2048 periods, 14.2 us
            k_lock       <= 4'd7;              // 128-period lock windows
            lock_tol     <= 4'd3;              // counts
            tbl_idx      <= '0;
            tog_tune     <= 1'b0;
            tog_stop     <= 1'b0;
            tog_fill     <= 1'b0;
            tog_clear    <= 1'b0;
        end else if (sen) begin
            sh <= {sh[29:0], sdi};
            if (bitc == 5'd7) begin                         // header complete: R and address
                rd   <= sh[6];
                sh_o <= rdata({sh[5:0], sdi});
            end else if (bitc > 5'd7) begin
                sh_o <= {sh_o[22:0], 1'b0};
            end
            if (bitc == 5'd31 && !frame[31]) begin          // a whole write frame
                if (werr != 0) begin
                    reg_err <= werr;
                end else begin
                    case (waddr)
                        A_CTRL: begin
                            if (wval[0]) tog_tune <= ~tog_tune;
                            if (wval[1]) tog_stop <= ~tog_stop;
                            if (wval[2]) tog_fill <= ~tog_fill;
                            if (wval[3]) begin
                                tog_clear <= ~tog_clear;
                                reg_err   <= '0;
                            end
                        end
                        A_FRAC:   frac <= wval;
                        A_NINT:   nint <= wval[3:0];
                        A_MODE:   frac_en <= wval[0];
                        A_SKEW:   {skew_auto, skew_sel} <= wval[2:0];
                        A_BAND:   {band_ovr, band_ovr_val} <= wval[5:0];
                        A_TRIM:   {trim_ovr, trim_ovr_val} <= wval[7:0];
                        A_WSRCH:  k_search <= wval[3:0];
                        A_WTRIM:  k_trim <= wval[3:0];
                        A_WRETRIM: k_retrim <= wval[3:0];
                        A_TRIMK:  trim_k <= wval[15:0];
                        A_SETTLE: settle <= wval[7:0];
                        A_PSETTLE: settle_pre <= wval[7:0];
                        A_LOCKTO: lock_timeout <= wval[7:0];
                        A_LOCKW:  {lock_tol, k_lock} <= wval[7:0];
                        A_TBLIDX: tbl_idx <= wval[4:0];
                        default: ;
                    endcase
                end
            end
        end
    end

    assign sdo = rd & sen & sh_o[23];

endmodule
