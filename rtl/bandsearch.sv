// bandsearch: the band search of a tune (DR2), counting the LO through lo_count at preset vmid.
//
// Band code: a higher code is a lower frequency (more of the bank switched in). Five successive-approximation
// steps find c, the highest band whose vmid count is above the target (trial = c | 2^i kept when its count >
// target); the target then lies between band c and band c + 1. The band whose vmid count is nearest the target
// is picked (DR12: with 45 % overlap two bands hold each channel, and the one nearest its middle keeps the most
// of its range to each edge), so one more window is counted when c or c + 1 was not a trial: c = 0 (band 0
// never a trial) or c odd and below 31. Every window counts 2^k reference periods (about 0.44 us at k = 6,
// 0.15 % a count); six windows with their settling take about 3.5 us.
// The first window waits `settle` (the preset may just have moved to vmid); the others follow a change of
// band only at a standing preset and wait half of it.
// With `fixed` (the band override) only the given band is counted, for its vmid count.
// no_osc: a window counted fewer LO cycles than reference periods (the LO runs about ten a period): no LO.
// lam_sel: band_sel's lambda count at vmid (rtl/lowin.sv), for the sequencer's reading of where the lock point
// lies in the band (the trim's choice of chord, rtl/seq.sv); the search itself decides on whole counts.

`timescale 1ns / 1ps

module bandsearch
    import lo_ctrl_pkg::*;
(
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,        // one-period pulse
    input  logic          abort,
    input  logic          fixed,        // count only band_fixed
    input  logic [4:0]    band_fixed,
    input  logic [7:0]    settle,
    input  logic [3:0]    k,            // window 2^k
    input  logic [CW-1:0] target,       // the channel's count over 2^k periods
    input  logic [3:0]    delta,
    output logic [4:0]    band_try,     // the band to drive while busy
    output logic          busy,
    output logic          done,         // one-period pulse
    output logic          no_osc,       // valid with done
    output logic [4:0]    band_sel,     // valid with done
    output logic [CW-1:0] count_sel,    // vmid count of band_sel over 2^k
    output logic [LW-1:0] lam_sel       // its lambda count
);

    typedef enum logic [1:0] {B_IDLE, B_SAR, B_LAST} bst_t;
    bst_t st;
    logic [4:0]    code;                // SAR result so far
    logic [2:0]    bitn;                // bit under trial, 4..0
    logic          win_start, win_done, win_busy;
    logic [CW-1:0] win_count;
    logic [LW-1:0] win_lam;
    logic [CW-1:0] best_dist;
    logic          best_valid;

    logic       first;                // the first window of a search: the preset may have moved
    logic [7:0] settle_w;
    assign settle_w = first ? settle : {1'b0, settle[7:1]};

    lowin u_win (.clk, .rst_n, .start(win_start), .abort, .settle(settle_w), .k, .delta,
                 .busy(win_busy), .done(win_done), .count(win_count),
                 .lam(win_lam));

    function automatic logic [CW-1:0] absdiff(input logic [CW-1:0] a, input logic [CW-1:0] b);
        return (a > b) ? a - b : b - a;
    endfunction

    assign busy = (st != B_IDLE);

    logic [CW-1:0] gap;
    assign gap = absdiff(win_count, target);
    logic [4:0]    c_next;                // the SAR code after this trial: frequency above target, go lower
    assign c_next = (win_count > target) ? band_try : code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st         <= B_IDLE;
            code       <= '0;
            bitn       <= '0;
            band_try   <= 5'd16;
            win_start  <= 1'b0;
            done       <= 1'b0;
            no_osc     <= 1'b0;
            band_sel   <= '0;
            count_sel  <= '0;
            lam_sel    <= '0;
            best_dist  <= '0;
            best_valid <= 1'b0;
            first      <= 1'b1;
        end else begin
            win_start <= 1'b0;
            if (win_start) first <= 1'b0;           // lowin took settle_w
            done      <= 1'b0;
            if (start) begin
                first      <= 1'b1;
                no_osc     <= 1'b0;
                best_valid <= 1'b0;
                win_start  <= 1'b1;
                if (fixed) begin
                    st       <= B_LAST;
                    band_try <= band_fixed;
                end else begin
                    st       <= B_SAR;
                    code     <= '0;
                    bitn     <= 3'd4;
                    band_try <= 5'd16;
                end
            end else if (abort) begin
                st <= B_IDLE;
            end else if (win_done) begin
                // keep the nearest band counted so far
                if (!best_valid || gap < best_dist) begin
                    best_valid <= 1'b1;
                    best_dist  <= gap;
                    band_sel   <= band_try;
                    count_sel  <= win_count;
                    lam_sel    <= win_lam;
                end
                if (win_count < (CW'(1) << k)) begin           // under one LO cycle a period: no LO
                    no_osc <= 1'b1;
                    st     <= B_IDLE;
                    done   <= 1'b1;
                end else if (st == B_SAR) begin
                    code <= c_next;
                    if (bitn != 0) begin
                        bitn      <= bitn - 1'b1;
                        band_try  <= c_next | (5'd1 << (bitn - 1'b1));
                        win_start <= 1'b1;
                    end else if (c_next == 5'd0 || (c_next[0] && c_next != 5'd31)) begin
                        st        <= B_LAST;                      // the neighbour that was not a trial
                        band_try  <= (c_next == 5'd0) ? 5'd0 : c_next + 1'b1;
                        win_start <= 1'b1;
                    end else begin
                        st   <= B_IDLE;
                        done <= 1'b1;
                    end
                end else begin                                    // B_LAST
                    st   <= B_IDLE;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
