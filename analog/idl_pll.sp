* idl_pll: the whole analog IP of InuDriftLock (a parent: decks include it after the leaves, and it
* is never listed as a cell). InuDriftLock: architecture and budgets, Loop and Analog blocks.
*   ref, div -> idl_pfd -> up/dnb -> idl_pump -> Ip pulses into vr       (proportional path)
*   ref, div -> idl_tdc -> tdc_bit -> logic (d0..d9) -> idl_dac -> vr    (integral path)
*   iref -> idl_bias -> I0 into vr; vbp, vbn to the DAC, the pump and the TDC's charge pump
*   vr -> idl_ring (band b0..b4) -> o3 -> idl_buf -> clk_out, odiv -> idl_divider (p0..p3) -> div
* pen enables the proportional path (the PFD is held in reset while it is low). The ring's
* supply node vr is fed only by current sources: the bias's I0, the DAC and the pump.
.subckt idl_pll VDD VSS ref iref clk_out div tdc_bit pen b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ p0 p1 p2 p3 kp0 kp1
Xbias VDD VSS iref vr vbp vbn idl_bias
Xdac VDD VSS vbp vr d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 idl_dac
Xpfd VDD VSS ref div pen up dn upb dnb idl_pfd
* The pump's unit (nu fins a unit): its charge per cycle near e = 0 is about 2.8 times its DC
* current (the pump's own note on the charge slope), so nu = 4 puts its small-signal Ip at about
* 400 to 620 uA over kp at tt, bp = Kc*Ip/fv about 0.15 to 0.24 at 5 GHz (loop bench, fits).
Xpump VDD VSS up dnb vbp vbn kp0 kp1 vr idl_pump nu=4
Xtdc VDD VSS ref div vbp vbn tdc_bit idl_tdc
Xring vr VSS b0 b1 b2 b3 b4 o1 o2 o3 idl_ring
Xbuf VDD VSS o3 clk_out odiv idl_buf
Xdiv VDD VSS odiv p0 p1 p2 p3 div idl_divider
* local wire loads
Cw_vr vr VSS {cwire*cscale*wires}
Cw_vbp vbp VSS {cwire*cscale*wires}
Cw_vbn vbn VSS {cwire*cscale*wires}
Cw_up up VSS {cwire*cscale*wires}
Cw_dn dn VSS {cwire*cscale*wires}
Cw_upb upb VSS {cwire*cscale*wires}
Cw_dnb dnb VSS {cwire*cscale*wires}
Cw_o1 o1 VSS {cwire*cscale*wires}
Cw_o2 o2 VSS {cwire*cscale*wires}
Cw_o3 o3 VSS {cwire*cscale*wires}
Cw_odiv odiv VSS {cwire*cscale*wires}
.ends idl_pll
