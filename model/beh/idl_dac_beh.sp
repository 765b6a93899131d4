* idl_dac_beh: behavioural stand-in for idl_dac (same ports): ilsb per code step into vr; each bit
* switches smoothly (20 mV) so the transient solver meets no step.
.subckt idl_dac_beh VDD VSS vbp vr d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 ilsb=200n
Bdac VDD vr I = {ilsb}*(u(v(d0))*1+u(v(d1))*2+u(v(d2))*4+u(v(d3))*8+u(v(d4))*16
+ +u(v(d5))*32+u(v(d6))*64+u(v(d7))*128+u(v(d8))*256+u(v(d9))*512)
.func u(x) {0.5*(1+tanh((x-vdd/2)/0.02))}
.ends idl_dac_beh
