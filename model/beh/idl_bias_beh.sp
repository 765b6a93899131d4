* idl_bias_beh: behavioural stand-in for idl_bias (same ports): base current i0 into vr, fixed
* gate biases. The diode load on iref is a resistor.
.subckt idl_bias_beh VDD VSS iref vr vbp vbn i0=1.8m
Rin iref VSS 30k
Ib VDD vr {i0}
Vbp vbp VSS 0.35
Vbn vbn VSS 0.35
.ends idl_bias_beh
