* idl_tdc_delay: the delta-sigma TDC's delay element tau.
* The TDC's tau is the extra delay of the delayed path over the direct one: this cell plus the
* mux that steers a clock into it, as loaded in the TDC (the plan: 40 ps +-25% over the corners).
* An inverter, a resistor into a gate load, and an inverter that restores the edge. Transistor
* delays alone spread too far over the corners: the first cut's two lvt inverters into 8 + 8 fins
* of gate gave tau 42.4 ps at tt, 56.8 ps at ss (105 C, 0.665 V) and about 35 ps at ff (0 C,
* 0.735 V), over the top of the range at ss (the note on tau at the corners). The RC part moves
* only with rscale (the kit's gate capacitance moves little), so it narrows the spread; the two
* inverters are slvt, whose delay spreads least over the corners of the kit's flavours (measured:
* lvt 1.56, slvt 1.51, rvt 1.61 ss over ff for the same chain). Only the rising edge at out
* matters (the gate is edge-triggered); the two stages keep the polarity.
.subckt idl_tdc_delay VDD VSS in out
* Stage 1: drives the resistor; 2 fins so the RC, not this stage, sets most of the delay.
Nn1 a in VSS VSS nmos_slvt nfin=2 l=20n $ slvt: least spread over the corners
Np1 a in VDD VDD pmos_slvt nfin=2 l=20n $ matches Nn1
* RC: 27 kohm into stage 2's gate (2 + 2 fins), a 1 + 1 fin load and the wire.
Rd a x {27k*rscale} $ sets tau: 30 kohm gave 38.4 ps at tt and 50.0 ps at ss in the TDC
Nl1 xl x VSS VSS nmos_lvt nfin=1 l=20n $ load: a dummy inverter's gate, output xl unused
Nl2 xl x VDD VDD pmos_lvt nfin=1 l=20n $ load: the dummy's PMOS
* Stage 2: restores the edge; drives three mux inputs (the two channels' muxes and the select
* window's OR), whose data devices are twice their first size, so stage 2 is too.
Nn2 out x VSS VSS nmos_slvt nfin=2 l=20n $ slvt, as stage 1; 2 fins for the muxes' inputs
Np2 out x VDD VDD pmos_slvt nfin=2 l=20n $ matches Nn2
Cw_a a VSS {cwire*cscale*wires}
Cw_x x VSS {cwire*cscale*wires}
Cw_xl xl VSS {cwire*cscale*wires}
.ends idl_tdc_delay
