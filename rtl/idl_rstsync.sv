// InuDriftLock: reset synchroniser. The reset asserts at once (asynchronously) and releases on
// the second rising edge of clk after rst_n_in rises, so no flop in clk's domain sees its reset
// release near an edge. A stopped clock keeps its domain in reset.

module idl_rstsync (
    input  logic clk,
    input  logic rst_n_in,    // asynchronous, active low (from any domain, glitch-free)
    output logic rst_n_out    // asserts with rst_n_in, releases synchronously to clk
);

    logic s1;

    always_ff @(posedge clk or negedge rst_n_in) begin
        if (!rst_n_in) begin
            s1        <= 1'b0;
            rst_n_out <= 1'b0;
        end else begin
            s1        <= 1'b1;
            rst_n_out <= s1;
        end
    end

endmodule
