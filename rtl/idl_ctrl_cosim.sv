// InuDriftLock: the logic's top (idl_ctrl) as one d_cosim block (Verilator through ngspice's
// vlnggen), with exactly one input vector and one output vector: vlnggen lists a Verilated
// block's ports in the order Verilator declares them, not the source order.
//
// Each vector is at most 32 bits wide: vlnggen's shim tests a bit as `x & (1 << i)` on an int,
// so bit 32 of a wider vector reads bit 0 (seen in the model deck: band bit 4 read back as bit
// 11 of a register). So reg_rdata's top three bits are left out (the model reads no register
// over 13 bits), and p and kp, which are the registers N and KP as written, are read over the
// bus instead.
//
// Bit order: d_cosim maps the nodes of an instance's bracket to a vector from its most
// significant bit down (the first node is din[28], the last din[0]); the nodes are listed in
// the order of the concatenations below, left to right.
//
//   din[28:0]  = {reg_wdata[15:0], reg_addr[7:0], reg_we, tdc_bit, rst_n, div, ref}
//                 din[28:13] reg_wdata, din[12:5] reg_addr, din[4] reg_we, din[3] tdc_bit,
//                 din[2] rst_n, din[1] div, din[0] ref
//   dout[31:0] = {reg_rdata[12:0], cal_fail, lol, lock, pen, dac[9:0], band[4:0]}
//                 dout[31:19] reg_rdata[12:0], dout[18] cal_fail, dout[17] lol, dout[16] lock,
//                 dout[15] pen, dout[14:5] dac, dout[4:0] band
//
// Instance in a deck (29 inputs, 32 outputs):
//   actl [wd15 .. wd0 ad7 .. ad0 we tdc_bit rst_n div ref]
//   +    [rd12 .. rd0 cal_fail lol lock pen d9 .. d0 b4 .. b0] idl_ctrl_cosim
//
// Reset: the flops reset on rst_n's falling edge in simulation (silicon resets on the level), so
// a deck drives rst_n high at time 0 and then low for a few reference cycles; Verilator's
// initial zeros are not the reset values (N 20, c0 9000, band 16, code 512). See the note on the
// integral filter's cosim reset (doc/notes/rtl-cosim-reset-edge.md).

module idl_ctrl_cosim (
    input  logic [28:0] din,
    output logic [31:0] dout
);

    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:13] rdata_top;   // no register that the model reads is wider than 13 bits
    logic [3:0]   p;           // the register N less 16
    logic [1:0]   kp;          // the register KP
    /* verilator lint_on UNUSEDSIGNAL */

    idl_ctrl u_ctrl (
        .ref_clk   (din[0]),
        .div       (din[1]),
        .rst_n     (din[2]),
        .tdc_bit   (din[3]),
        .reg_we    (din[4]),
        .reg_addr  (din[12:5]),
        .reg_wdata (din[28:13]),
        .reg_rdata ({rdata_top, dout[31:19]}),
        .cal_fail  (dout[18]),
        .lol       (dout[17]),
        .lock      (dout[16]),
        .pen       (dout[15]),
        .kp        (kp),
        .p         (p),
        .dac       (dout[14:5]),
        .band      (dout[4:0])
    );

endmodule
