// lowin: one counting window of the LO (DR2, DR3): wait `settle` reference periods after the band or preset
// moved (the preset's switches, the varactors' AC-coupled gate bias and the two-flop synchroniser), then sum
// locount's delta over 2^k reference periods. One instance per user (search, trim, lock detector).

`timescale 1ns / 1ps

module lowin
    import lo_ctrl_pkg::*;
(
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,      // one-period pulse; a start while busy restarts the window
    input  logic          abort,      // back to idle
    input  logic [7:0]    settle,     // reference periods before counting
    input  logic [3:0]    k,          // window 2^k reference periods, 4..11
    input  logic [3:0]    delta,
    output logic          busy,
    output logic          done,       // one-period pulse, count valid from then until the next start
    output logic [CW-1:0] count
);

    typedef enum logic [1:0] {W_IDLE, W_SETTLE, W_COUNT} wst_t;
    wst_t       st;
    logic [11:0] n;                    // periods left in the phase
    logic [CW-1:0] acc;

    assign busy = (st != W_IDLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st    <= W_IDLE;
            n     <= '0;
            acc   <= '0;
            count <= '0;
            done  <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                st <= W_IDLE;
            end else if (start) begin
                st  <= W_SETTLE;
                n   <= {4'd0, settle};
                acc <= '0;
            end else begin
                case (st)
                    W_SETTLE: if (n == 0) begin
                                  st <= W_COUNT;
                                  n  <= 12'((13'd1 << k) - 13'd1);
                              end else n <= n - 1'b1;
                    W_COUNT: begin
                        acc <= acc + CW'(delta);
                        if (n == 0) begin
                            st    <= W_IDLE;
                            count <= acc + CW'(delta);
                            done  <= 1'b1;
                        end else n <= n - 1'b1;
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
