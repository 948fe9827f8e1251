// lo_ctrl_pkg: names and small functions shared by the modules of lo_ctrl (lo_synth's logic).
//
// Sequencer states (lo_synth architecture, "Modes and sequence"), as the status register reports them.
// Failure bits of the status register (the named failures), one sticky bit each.
// The target count of a channel over a window of 2^k reference periods:
//     lo_count counts ck = f_osc / 2 = f_LO, and f_LO / f_ref = N = nint + frac / 2^24, so over 2^k
//     reference periods the LO makes N 2^k cycles: target = nint 2^k + round(frac 2^k / 2^24);
//     in lambda counts (rtl/lowin.sv, four fractional bits): round(N 2^(k+4)).

`timescale 1ns / 1ps

package lo_ctrl_pkg;

    typedef enum logic [3:0] {
        S_BIAS     = 4'd1,    // waiting for the bias to start (vco off, hold, preset vmid)
        S_OSC      = 4'd2,    // oscillator on, first count: NO_OSC if it does not count
        S_FILL     = 4'd3,    // trim table fill: each band counted at vlo and vhi (DR3)
        S_IDLE     = 4'd4,    // table filled, hold, preset vmid, waiting for a tune
        S_SEARCH   = 4'd5,    // band search at vmid (DR2)
        S_TRIM     = 4'd6,    // the chosen band counted again at vlo and vhi, code looked up (DR3, SR1)
        S_RELEASE  = 4'd7,    // settling at the release's preset, then hold and preset released
        S_LOCKWAIT = 4'd8,    // loop acquiring at (0,0), then in its skew (DR8); lock detector running
        S_LOCKED   = 4'd9,    // locked; slip watch (DR12)
        S_FAIL     = 4'd10    // a named failure stopped the tune: hold, preset vmid
    } state_t;

    // status failure bits
    localparam int F_NO_REF       = 0;
    localparam int F_NO_OSC       = 1;
    localparam int F_NO_BAND      = 2;
    localparam int F_TRIM_RANGE   = 3;
    localparam int F_LOCK_TIMEOUT = 4;
    localparam int F_LOST_LOCK    = 5;

    // preset codes (doc/interfaces.md)
    localparam logic [1:0] P_REL = 2'b00;
    localparam logic [1:0] P_VLO = 2'b01;
    localparam logic [1:0] P_VMID = 2'b10;
    localparam logic [1:0] P_VHI = 2'b11;

    // reference periods after a preset change before a count (register PSETTLE's reset value). C1's node
    // (80 pF) settles through bias_beta's ladder and lpf's switches: r_preset 1.9 to 2.0 kOhm at ss_hot (tau
    // 0.16 us), 1.4 to 1.8 at tt, 1.1 to 1.7 at ff_cold. 128 periods (0.89 us) are 5.5 tau at ss_hot: a full
    // vlo-to-vhi step (0.385 V) leaves 5 to 6 mV at c1 there and 9 to 10 mV at vctrl, which lags it by
    // R1 (C2 + C3 + Cvar) (transistor runs with no pump; tt 1.8 and 3.0 mV). The bound held is the trim's: the
    // residual decays inside the 256-period window, a mean under 1 mV (0.25 % of the span against the trim's
    // 3 % budget, DR3). 1 mV at every corner (1.3 us at ss_hot) would put the worst channel's lock time over
    // 20 us (four preset changes a tune).
    localparam logic [7:0] PSETTLE_RST = 8'd128;

    // counts over windows of up to 2^11 reference periods: at most 11.2 x 2048 = 22938 < 2^16
    localparam int CW = 16;
    // lambda counts (rtl/lowin.sv): the count over the window with four fractional bits, 22938 x 16 < 2^19
    localparam int LW = 20;

    // target = nint 2^k + round(frac 2^k / 2^24), k = 4..11
    function automatic logic [CW-1:0] target_count(input logic [3:0] nint, input logic [23:0] frac,
                                                   input logic [3:0] k);
        logic [35:0] f;
        f = ({12'd0, frac} << k) + 36'h800000;       // + 2^23: round to nearest
        return CW'((36'(nint) << k) + (f >> 24));
    endfunction

    // target = round(N 2^(k+4)) in lambda counts over 2^k periods, k = 4..11
    function automatic logic [LW-1:0] target_lam(input logic [3:0] nint, input logic [23:0] frac,
                                                 input logic [3:0] k);
        logic [39:0] f;
        f = ({16'd0, frac} << (k + 4'd4)) + 40'h800000;
        return LW'((40'(nint) << (k + 4'd4)) + (f >> 24));
    endfunction

endpackage
