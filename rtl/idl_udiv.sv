// InuDriftLock: sequential unsigned divider (restoring, one quotient bit a clock).
//
// quo = num / den, rem = num % den, NW clocks after start; den = 0 gives quo = all ones. Used by
// the band search (start code and hop offsets) and by the integral filter (offset rewritten after
// a hop), where a result is needed once in thousands of cycles, so one subtractor serves.

module idl_udiv #(
    parameter int NW = 32,   // numerator (and quotient) width
    parameter int DW = 16    // denominator width
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,   // one-cycle pulse; num and den are sampled with it
    input  logic [NW-1:0] num,
    input  logic [DW-1:0] den,
    output logic          busy,
    output logic          done,    // one-cycle pulse with quo valid (quo holds until next start)
    output logic [NW-1:0] quo
);

    localparam int CW = $clog2(NW + 1);

    logic [NW-1:0] n_sh;     // numerator bits still to bring down
    /* verilator lint_off UNUSEDSIGNAL */
    logic [DW:0]   rem;      // partial remainder (its top bit is zero after each step)
    /* verilator lint_on UNUSEDSIGNAL */
    logic [DW-1:0] d_r;
    logic [CW-1:0] cnt;
    logic [DW:0]   trial;

    assign trial = {rem[DW-1:0], n_sh[NW-1]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n_sh <= '0;
            rem  <= '0;
            d_r  <= '0;
            cnt  <= '0;
            quo  <= '0;
            busy <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                n_sh <= num;
                rem  <= '0;
                d_r  <= den;
                cnt  <= CW'(NW);
                quo  <= '0;
                busy <= 1'b1;
            end else if (busy) begin
                n_sh <= n_sh << 1;
                if (trial >= {1'b0, d_r}) begin
                    rem <= trial - {1'b0, d_r};
                    quo <= {quo[NW-2:0], 1'b1};
                end else begin
                    rem <= trial;
                    quo <= {quo[NW-2:0], 1'b0};
                end
                cnt <= cnt - 1'b1;
                if (cnt == CW'(1)) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
