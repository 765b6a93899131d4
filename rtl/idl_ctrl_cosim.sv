// InuDriftLock: the logic's top (idl_ctrl) as one d_cosim block (Verilator through ngspice's
// vlnggen), with exactly one input vector and one output vector: vlnggen lists a Verilated
// block's ports in the order Verilator declares them, not the source order.
//
// Bit order: d_cosim maps the nodes of an instance's bracket to a vector from its most
// significant bit down (the first node is din[28], the last din[0]); the nodes are listed in
// the order of the concatenations below, left to right.
//
//   din[28:0]  = {reg_wdata[15:0], reg_addr[7:0], reg_we, tdc_bit, rst_n, div, ref}
//                 din[28:13] reg_wdata, din[12:5] reg_addr, din[4] reg_we, din[3] tdc_bit,
//                 din[2] rst_n, din[1] div, din[0] ref
//   dout[40:0] = {reg_rdata[15:0], cal_fail, lol, lock, pen, kp[1:0], p[3:0], dac[9:0], band[4:0]}
//                 dout[40:25] reg_rdata, dout[24] cal_fail, dout[23] lol, dout[22] lock,
//                 dout[21] pen, dout[20:19] kp, dout[18:15] p, dout[14:5] dac, dout[4:0] band
//
// Instance in a deck (29 inputs, 41 outputs):
//   actl [wd15 .. wd0 a7 .. a0 we tdc_bit rst_n div ref]
//   +    [rd15 .. rd0 cal_fail lol lock pen kp1 kp0 p3 p2 p1 p0 d9 .. d0 b4 .. b0] idl_ctrl_cosim
//
// Reset: the flops reset on rst_n's falling edge in simulation (silicon resets on the level), so
// a deck drives rst_n high at time 0 and then low for a few reference cycles; Verilator's
// initial zeros are not the reset values (N 20, c0 9000, band 16, code 512). See the note on the
// integral filter's cosim reset (doc/notes/rtl-cosim-reset-edge.md).

module idl_ctrl_cosim (
    input  logic [28:0] din,
    output logic [40:0] dout
);

    idl_ctrl u_ctrl (
        .ref_clk   (din[0]),
        .div       (din[1]),
        .rst_n     (din[2]),
        .tdc_bit   (din[3]),
        .reg_we    (din[4]),
        .reg_addr  (din[12:5]),
        .reg_wdata (din[28:13]),
        .reg_rdata (dout[40:25]),
        .cal_fail  (dout[24]),
        .lol       (dout[23]),
        .lock      (dout[22]),
        .pen       (dout[21]),
        .kp        (dout[20:19]),
        .p         (dout[18:15]),
        .dac       (dout[14:5]),
        .band      (dout[4:0])
    );

endmodule
