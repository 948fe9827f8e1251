// mash_cosim: thin simulation-only wrapper that runs mash111 inside ngspice through d_cosim (Icarus).
//
// d_cosim connects the top module's inputs, then its outputs, bits MSB first:
//     a_mash [mclk rst_n] [w3 w2 w1 w0 frac_err] <model>
// The register settings are not ports (the transistor deck has no register block): they come from
// plusargs, which d_cosim passes to vvp after the .vvp file in sim_args,
//     sim_args=["mash_cosim.vvp" "+frac=3504574" "+nint=10" "+frac_en=1"]
// or, without plusargs, from the parameters, settable when compiling:
//     iverilog -g2012 -Pmash_cosim.FRAC=3504574 -o mash_cosim.vvp rtl/mash_cosim.sv rtl/mash111.sv
// The default is channel LK (1470.080 MHz): F = round((1470.080 / 144 - 10) x 2^24) = 3504574.
//
// The timescale sets d_cosim's time step: ivlng advances Verilog time in units of 1 ps, so the
// word leaves at the SPICE time of the mclk edge that made it, to the picosecond.

`timescale 1ps / 1ps

module mash_cosim #(
    parameter int FRAC    = 3504574,
    parameter int NINT    = 10,
    parameter int FRAC_EN = 1
) (
    input  logic       mclk,
    input  logic       rst_n,
    output logic [3:0] word,
    output logic       frac_err
);

    logic [23:0] frac;
    logic [3:0]  nint;
    logic        frac_en;

    // a plusarg, where given, overrides the parameter ($value$plusargs leaves the variable alone else)
    initial begin
        frac    = FRAC[23:0];
        nint    = NINT[3:0];
        frac_en = FRAC_EN[0];
        void'($value$plusargs("frac=%d", frac));
        void'($value$plusargs("nint=%d", nint));
        void'($value$plusargs("frac_en=%d", frac_en));
        $display("mash_cosim: F %0d, nint %0d, frac_en %0d", frac, nint, frac_en);
    end

    // ngspice hands d_cosim an input edge again when it rejects a time step just after the edge (seen in
    // the loop deck: two mclk rising edges 5 ps apart, which stepped the MASH twice; doc/failures.md).
    // The MASH takes an mclk rising edge only 1 ns or more after the last one it took; the reference
    // period is 6.94 ns, so no real edge is lost.
    logic mclk_taken = 1'b0;
    time  t_taken    = 0;
    always @(posedge mclk) begin
        if (t_taken == 0 || $time - t_taken >= 1000) begin
            t_taken    = $time;
            mclk_taken = 1'b1;
        end
    end
    always @(negedge mclk) mclk_taken = 1'b0;

    mash111 u_mash (
        .mclk    (mclk_taken),
        .rst_n   (rst_n),
        .frac    (frac),
        .nint    (nint),
        .frac_en (frac_en),
        .word    (word),
        .frac_err(frac_err)
    );

endmodule
