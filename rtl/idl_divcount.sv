// InuDriftLock: free-running count of div's rising edges, in Gray code, for the reference
// domain ("InuDriftLock: architecture and budgets", section Logic: Gray code for edge counts).
//
// The count lives in div's domain; its Gray form changes one bit an edge, so a reference-domain
// sample through two flops is either the old or the new count, never a mix (the window edge is
// ambiguous by one). 16 bits: the longest window, 2^14 reference cycles, sees at most about
// 2.5 x 2^14 = 40,960 edges (the slowest channel's fastest band), under 2^16, and the reader
// takes differences modulo 2^16.

module idl_divcount (
    input  logic        div,
    input  logic        rst_n,     // already synchronised to div (idl_rstsync)
    output logic [15:0] gray       // Gray-coded count of div edges
);

    logic [15:0] bin;
    logic [15:0] bin_next;

    assign bin_next = bin + 16'd1;

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            bin  <= 16'd0;
            gray <= 16'd0;
        end else begin
            bin  <= bin_next;
            gray <= bin_next ^ (bin_next >> 1);   // registered: one bit changes an edge
        end
    end

endmodule
