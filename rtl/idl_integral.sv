// InuDriftLock: integral filter (first cut, band held at a preset).
//
// The integral path of "InuDriftLock: architecture and budgets", section Loop:
//     c[n+1] = c[n] + Ki*(2*b[n] - 1),   Ki = 2^-k
// c is an accumulator of 10 integer and 6 fraction bits, clocked by div (the divided clock, one
// rising edge a reference cycle). Its integer part drives the 10-bit current DAC (larger code,
// more DAC current, faster ring). It saturates at 0 and at 1023.0 and never wraps.
//
// Band: not part of this module in this cut. The band code b[4:0] is held at a preset by the deck
// (later by the start-up sequencer); the band hop near either end of the code arrives with the
// sequencer and band search and will be added here then.
//
// Reset: rst_n is asynchronous and active low. While it is low, the code is init_code (the preset
// the loop starts from) with fraction 0, and the first div edge after its release steps from
// init_code. Every flop resets to a constant: the kit's flops have asynchronous set and reset,
// not an asynchronous load of a data input, so the preset enters through the `fresh` flag and a
// mux instead (same behaviour at the ports, no flop that loads data asynchronously).
//
// k[2:0]: Ki = 2^-k for k = 0..6 (one step is 2^(6-k) fraction LSBs); k = 7 is taken as 6.

module idl_integral (
    input  logic       div,        // divided clock: one rising edge a reference cycle
    input  logic       rst_n,      // asynchronous reset, active low
    input  logic       tdc_bit,    // delta-sigma TDC bit: 1 asks for a faster ring
    input  logic [2:0] k,          // Ki = 2^-k
    input  logic [9:0] init_code,  // preset code the loop starts from
    output logic [9:0] dac,        // integral code to the DAC (d9..d0)
    output logic       sat         // the code sits at 0 or at 1023
);

    localparam int FRAC = 6;
    localparam logic [15:0] ACC_MAX = {10'd1023, 6'd0};  // 1023.0: the top end, no wrap

    logic [15:0] acc;      // 10.6 fixed point; meaningful once fresh is low
    logic        fresh;    // high from reset until the first div edge: the code is init_code
    logic [15:0] base;     // the accumulator value the next edge steps from
    logic [15:0] step;     // Ki in fraction LSBs
    logic [16:0] up;       // base + step, one bit wider to see the overflow
    logic [15:0] acc_next;

    assign base = fresh ? {init_code, {FRAC{1'b0}}} : acc;
    assign step = (k >= 3'd6) ? 16'd1 : (16'd1 << (3'd6 - k));
    assign up   = {1'b0, base} + {1'b0, step};

    // b = 1: up by Ki, held at 1023.0; b = 0: down by Ki, held at 0
    assign acc_next = tdc_bit ? ((up > {1'b0, ACC_MAX}) ? ACC_MAX : up[15:0])
                              : ((base < step) ? 16'd0 : base - step);

    // tdc_bit is sampled directly on div's rising edge, with no synchroniser: the TDC's
    // comparator decides the bit inside div's own cycle (its clock is near mid-cycle), so the
    // bit is settled well before div rises again; it does not cross a clock domain.
    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            acc   <= 16'd0;
            fresh <= 1'b1;
        end else begin
            acc   <= acc_next;
            fresh <= 1'b0;
        end
    end

    assign dac = base[15:FRAC];
    assign sat = (dac == 10'd0) || (dac == 10'd1023);

endmodule
