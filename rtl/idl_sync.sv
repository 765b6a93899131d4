// InuDriftLock: two-flop synchroniser for single bits into the clock clk.
//
// Each bit of d is a separate single-bit signal (never a multi-bit value: counts cross as Gray
// code, data words under a synchronised toggle). Two flops give a metastable first stage a full
// cycle to resolve (4 ns at the reference rate).

module idl_sync #(
    parameter int          W    = 1,
    parameter logic [W-1:0] INIT = '0   // value in reset
) (
    input  logic         clk,
    input  logic         rst_n,   // asynchronous reset, active low
    input  logic [W-1:0] d,       // from another clock domain
    output logic [W-1:0] q        // in clk's domain, two edges later
);

    logic [W-1:0] s1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1 <= INIT;
            q  <= INIT;
        end else begin
            s1 <= d;
            q  <= s1;
        end
    end

endmodule
