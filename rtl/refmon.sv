// refmon: the reference watchdog, clocked by fdiv (DR9).
//
// The reference's domain divides ref by four (ref_tog, a square wave of two reference periods each half).
// Here, in fdiv's domain, two flops take it in; a run of NREF fdiv edges with no change of ref_tog sets no_ref:
// lo_ctrl's top ORs it into hold (the pump's switches open while vctrl runs toward a rail: DR9 gives 0.2 us
// for the whole way), masks lock and raises irq, and the register block reports NO_REF with no reference
// (sclk). NREF = 10: fdiv runs at most at 1.61 GHz / 4 = 400 MHz (the divider's least ratio, 0.36 reference
// periods), so a running reference changes ref_tog within 6 fdiv edges, one more for an edge that samples it
// as it changes and one for the synchroniser: 8 < 10. A stop is seen in 10 fdiv edges, about 70 ns at the
// ratios in use. no_ref clears after ref_tog has changed NCLR times (the reference is back); the sequencer,
// seeing no_ref in its own domain as the reference returns, records NO_REF and starts its phase again.
// The watchdog runs while the oscillator does (fdiv is its clock): with the oscillator off (the bias wait) a
// stopped reference stops the sequencer where it stands, hold asserted.
// fdiv_gray: fdiv's rising edges counted in Gray code, for lockdet's slip watch.

`timescale 1ns / 1ps

module refmon #(
    parameter int NREF = 10,
    parameter int NCLR = 3
) (
    input  logic       fdiv,
    input  logic       rst_n,        // asynchronous; released in fdiv's domain here
    input  logic       ref_tog,      // reference domain: ref / 4
    output logic       no_ref,
    output logic [2:0] fdiv_gray
);

    logic rst_s1, rst_fn;            // reset synchroniser (fdiv's domain)
    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) {rst_fn, rst_s1} <= 2'b00;
        else        {rst_fn, rst_s1} <= {rst_s1, 1'b1};
    end

    logic       t_s1, t_s2, t_s3;
    logic [3:0] quiet;               // fdiv edges since ref_tog last changed
    logic [1:0] seen;                // changes seen while no_ref
    logic [2:0] fcnt;

    always_ff @(posedge fdiv or negedge rst_fn) begin
        if (!rst_fn) begin
            t_s1      <= 1'b0;
            t_s2      <= 1'b0;
            t_s3      <= 1'b0;
            quiet     <= '0;
            seen      <= '0;
            no_ref    <= 1'b0;
            fcnt      <= '0;
            fdiv_gray <= '0;
        end else begin
            t_s1 <= ref_tog;
            t_s2 <= t_s1;
            t_s3 <= t_s2;
            fcnt      <= fcnt + 1'b1;
            fdiv_gray <= (fcnt + 1'b1) ^ ((fcnt + 1'b1) >> 1);
            if (t_s2 != t_s3) begin
                quiet <= '0;
                if (no_ref) begin
                    if (seen == 2'(NCLR - 1)) begin
                        no_ref <= 1'b0;
                        seen   <= '0;
                    end else seen <= seen + 1'b1;
                end
            end else if (quiet == 4'(NREF - 1)) begin
                no_ref <= 1'b1;
                seen   <= '0;
            end else begin
                quiet <= quiet + 1'b1;
            end
        end
    end

endmodule
