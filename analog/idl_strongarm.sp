* idl_strongarm: StrongARM comparator and SR latch; the delta-sigma TDC's quantiser.
* clk high: evaluate; clk low: precharge (o1, o2, x1, x2 to VDD) while the NOR SR latch holds.
* q = 1 when inp > inn at clk's rising edge (o1 falls first), i.e. bit = (vint > vcm).
* NMOS inputs: vint and vcm sit near VDD/2 (0.35 V), enough for lvt at this tail current.
* The comparator's offset moves the TDC's zero: the loop holds vint at vcm plus that offset, where
* the integrator's leak to vcm and its sources' drain voltages differ from the balanced case (0.04
* ps a mV on average at tt, steeper above vcm). The devices that set it (the input pair, the
* cross-coupled pairs) are sized for matching, and the pair's gate area is held where its kick onto
* the integrator's 30 fF stays a few mV (doc/notes/offset-comparator.md).
.subckt idl_strongarm VDD VSS clk inp inn q qb
Nnt ts clk VSS VSS nmos_lvt nfin=4 l=20n $ tail switch: strong, so the pair starts at once
Nni1 x1 inp ts VSS nmos_lvt nfin=8 l=40n $ input pair: 16 times the minimum area, sigma 6.8 mV a device; kick onto vint about 4 mV at ss
Nni2 x2 inn ts VSS nmos_lvt nfin=8 l=40n $ matches Nni1
Nnx1 o1 o2 x1 VSS nmos_lvt nfin=4 l=20n $ cross-coupled NMOS: regeneration; 4 fins, its offset reaches the input divided by the pair's gain
Nnx2 o2 o1 x2 VSS nmos_lvt nfin=4 l=20n $ matches Nnx1
Npx1 o1 o2 VDD VDD pmos_lvt nfin=4 l=20n $ cross-coupled PMOS: full swing; 4 fins for matching, as Nnx1
Npx2 o2 o1 VDD VDD pmos_lvt nfin=4 l=20n $ matches Npx1
Npp1 o1 clk VDD VDD pmos_lvt nfin=2 l=20n $ precharge: clk is low only 150 to 200 ps a cycle; 2 fins finish it on the larger nodes at ss
Npp2 o2 clk VDD VDD pmos_lvt nfin=2 l=20n $ precharge, as Npp1
Npp3 x1 clk VDD VDD pmos_lvt nfin=2 l=20n $ precharge of the pair's drains: no memory of the last bit
Npp4 x2 clk VDD VDD pmos_lvt nfin=2 l=20n $ precharge, as Npp3
* Buffers: o1 and o2 each drive one equal inverter, a load that does not depend on the latch's
* state (driving the SR latch's gates directly gave a state-dependent load, and a 5 mV input
* repeated the previous decision: tdc-strongarm-memory note).
Nna1 a1 o1 VSS VSS nmos_lvt nfin=2 l=20n $ equal buffers on both sides
Npa1 a1 o1 VDD VDD pmos_lvt nfin=2 l=20n $ equal buffers
Nna2 a2 o2 VSS VSS nmos_lvt nfin=2 l=20n $ equal buffers
Npa2 a2 o2 VDD VDD pmos_lvt nfin=2 l=20n $ equal buffers
* SR latch of NOR2: q = !(a2 | qb), qb = !(a1 | q); both a low (precharge) holds.
Nnq1 q a2 VSS VSS nmos_lvt nfin=2 l=20n $ NOR2, 2 fins: q drives the select latch and the logic
Nnq2 q qb VSS VSS nmos_lvt nfin=2 l=20n $ NOR2
Npq1 nq1 a2 VDD VDD pmos_lvt nfin=4 l=20n $ NOR2 series PMOS: 4 fins for a clean rise
Npq2 q qb nq1 VDD pmos_lvt nfin=4 l=20n $ NOR2
Nnb1 qb a1 VSS VSS nmos_lvt nfin=2 l=20n $ mirror of q's NOR2
Nnb2 qb q VSS VSS nmos_lvt nfin=2 l=20n $ mirror
Npb1 nb1 a1 VDD VDD pmos_lvt nfin=4 l=20n $ mirror
Npb2 qb q nb1 VDD pmos_lvt nfin=4 l=20n $ mirror
Cw_ts ts VSS {cwire*cscale*wires}
Cw_x1 x1 VSS {cwire*cscale*wires}
Cw_x2 x2 VSS {cwire*cscale*wires}
Cw_o1 o1 VSS {cwire*cscale*wires}
Cw_o2 o2 VSS {cwire*cscale*wires}
Cw_a1 a1 VSS {cwire*cscale*wires}
Cw_a2 a2 VSS {cwire*cscale*wires}
Cw_nq1 nq1 VSS {cwire*cscale*wires}
Cw_nb1 nb1 VSS {cwire*cscale*wires}
.ends idl_strongarm
