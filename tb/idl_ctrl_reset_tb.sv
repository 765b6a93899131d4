// InuDriftLock: reset test of the logic's top (idl_ctrl) in Icarus (iverilog -g2012).
//
// Every flop starts unknown (x) in Icarus. rst_n is high at time 0, falls at 10 ns and rises
// at 60 ns; ref runs at 250 MHz and div at 243.9 MHz (4.1 ns, a ring slightly slow, so the two
// clocks slide past each other), with tdc_bit from a fixed-seed LFSR changing mid-cycle. From
// the first ref edge after rst_n's rise, each of the 41 output bits (reg_rdata, cal_fail, lol,
// lock, pen, kp, p, dac, band) is checked at every ref edge for 3,000 cycles, while the bus
// reads every register address and then starts a calibration (N 20, the start wait TWAIT cut
// from its 16,384 cycles to 1,000 so that both fit: the start waits in state WAIT from about
// cycle 520 to 1,000, then the band search runs), so the band search's outputs are seen too. A
// bit that is ever x or z counts once. Prints the count as
// `unknown_bits = N` and, last, `reset test: end reached`.
//
// The check is `b !== 1'b0 && b !== 1'b1` bit by bit: in Icarus 13, !$isunknown(...) inside a
// condition is not to be trusted (doc/notes/rtl-tb-isunknown.md).
//
// Run, from the project's root:
//   $ iverilog -g2012 -o build/reset/idl_ctrl_reset_tb.vvp tb/idl_ctrl_reset_tb.sv rtl/idl_*.sv
//     (without the cosim wrappers; `make reset-bench` lists the sources)
//   $ vvp -n build/reset/idl_ctrl_reset_tb.vvp

`timescale 1ns / 1ps

module idl_ctrl_reset_tb;

    logic        ref_clk = 1'b0;
    logic        div = 1'b0;
    logic        rst_n = 1'b1;
    logic        tdc_bit = 1'b0;
    logic        reg_we = 1'b0;
    logic [7:0]  reg_addr = 8'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic [15:0] reg_rdata;
    logic [4:0]  band;
    logic [9:0]  dac;
    logic [3:0]  p;
    logic [1:0]  kp;
    logic        pen, lock, lol, cal_fail;

    idl_ctrl dut (
        .ref_clk(ref_clk), .div(div), .rst_n(rst_n), .tdc_bit(tdc_bit),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .band(band), .dac(dac), .p(p), .kp(kp), .pen(pen), .lock(lock), .lol(lol),
        .cal_fail(cal_fail)
    );

    always #2.0  ref_clk = ~ref_clk;    // 250 MHz
    always #2.05 div = ~div;            // 243.9 MHz

    logic [15:0] lfsr = 16'hACE1;
    always @(negedge ref_clk) begin
        lfsr    <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        tdc_bit <= lfsr[0];
    end

    logic [40:0] outs;
    logic [40:0] seen_unknown = '0;
    assign outs = {reg_rdata, cal_fail, lol, lock, pen, kp, p, dac, band};

    bit checking = 0;
    always @(posedge ref_clk) begin
        if (checking) begin
            for (int i = 0; i < 41; i++)
                if (outs[i] !== 1'b0 && outs[i] !== 1'b1) seen_unknown[i] = 1'b1;
        end
    end

    task automatic bus_write(input logic [7:0] a, input logic [15:0] d);
        @(negedge ref_clk);
        reg_we = 1'b1; reg_addr = a; reg_wdata = d;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    initial begin
        int n;
        #10 rst_n = 1'b0;
        #50 rst_n = 1'b1;
        @(posedge ref_clk);
        #0.1 checking = 1;
        // every register address, two cycles each
        for (int a = 0; a < 256; a++) begin
            @(negedge ref_clk);
            reg_addr = 8'(a);
            @(negedge ref_clk);
        end
        // a calibration: N 20, a start wait of 1,000 cycles from reset, run with hops
        bus_write(8'h01, 16'd20);
        bus_write(8'h60, 16'd1000);
        bus_write(8'h00, 16'd3);
        reg_addr = 8'h09;
        repeat (3000 - 600) @(posedge ref_clk);
        checking = 0;
        n = 0;
        for (int i = 0; i < 41; i++) if (seen_unknown[i]) n++;
        if (n != 0) $display("reset test: unknown output bits (mask %b)", seen_unknown);
        $display("unknown_bits = %0d", n);
        $display("reset test: end reached");
        $finish(0);
    end

endmodule
