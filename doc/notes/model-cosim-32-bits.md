# Model: the logic's register reads carried band bit 4 in bit 11

**Seen.** The first run of idl_ctrl_cosim in ngspice (model/idl_loop_ctrl.cir at tt, N = 20, by
hand) read every register with 2,048 added: CTRL read 2,062 for 14, and a write of N = 20 was
refused as out of range (STATUS bit 3) once the bus's address nodes were renamed away from the
TDC's own nodes a1 and a2 (a name clash of the first deck).

**Cause.** The output vector was 41 bits wide. vlnggen's shim (its verilator_shim.cpp, ngspice 45)
tests each bit as `topp->dout & (1 << i)`, an int shift, so for bits 32 to 40 the shift wraps and
reads bits 0 to 8: reg_rdata[11] (dout[36]) showed band[4] (dout[4]), which is 1 at the reset band
16. The input side sets bits the same way and is safe only while the vector stays within 32 bits.

**Fix.** idl_ctrl_cosim's output is 32 bits: reg_rdata[12:0] (no register that the model reads
is wider than 13 bits), cal_fail, lol, lock, pen, dac and band. p and kp are the registers N and
KP as written; the benches read both back over the bus. The input stays at 29 bits. After the
change the same run read CTRL 14, C0 7,669, N 20, KI 32, KP 1 and TWAIT 256 as written, and the
cold start chose band 9 at start code 495 and locked (doc/runs/start.md).
