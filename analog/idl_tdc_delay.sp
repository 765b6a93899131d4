* idl_tdc_delay: the delta-sigma TDC's delay element tau.
* The TDC's tau is the extra delay of the delayed path over the direct one: this cell plus the
* first multiplexer (idl_mux2, about 10 ps) that steers a clock into it, 40 ps at tt in all (this
* cell about 30 ps as loaded in the TDC; see the TDC run record). An inverter chain loaded by gate capacitance: it needs
* no bias, its delay moves with process, supply and temperature as the muxes and the gate around
* it do, and a gate load (not an ideal capacitor) keeps the passives' 15% spread out of tau. Two
* stages keep the polarity; only the rising edge at out matters (the gate is edge-triggered), and
* the two stages are alike so the falling edge is within about 1 ps of it.
.subckt idl_tdc_delay VDD VSS in out
* Stage 1: a minimum inverter (weak on purpose) into a gate load.
Nn1 x in VSS VSS nmos_lvt nfin=1 l=20n $ weak pull-down: slow, well-defined fall at x
Np1 x in VDD VDD pmos_lvt nfin=1 l=20n $ matches Nn1
* Load on x: 8 + 8 fins of gate (about 0.9 fF), sets most of tau (about 1 ps per fin pair).
Nl1 xl x VSS VSS nmos_lvt nfin=8 l=20n $ load: a dummy inverter's gate (fan-out), output xl unused
Nl2 xl x VDD VDD pmos_lvt nfin=8 l=20n $ load: the dummy's PMOS
* Stage 2: a minimum inverter, restores the edge; drives three mux inputs plus a small gate load.
Nn2 out x VSS VSS nmos_lvt nfin=1 l=20n $ weak: adds delay with a slope that the mux restores
Np2 out x VDD VDD pmos_lvt nfin=1 l=20n $ matches Nn2
Nl3 ol out VSS VSS nmos_lvt nfin=1 l=20n $ load: a dummy inverter, trims tau to 40 ps in the TDC
Nl4 ol out VDD VDD pmos_lvt nfin=1 l=20n $ load: the dummy's PMOS
Cw_x x VSS {cwire*cscale}
Cw_xl xl VSS {cwire*cscale}
Cw_ol ol VSS {cwire*cscale}
.ends idl_tdc_delay
