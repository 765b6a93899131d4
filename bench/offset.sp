* offset harness: the delta-sigma TDC (idl_tdc, its own bit closing the loop), and apart from it the
* PFD with the proportional pump, each biased by idl_bias and driven as the loop drives it. The deck
* that bench/offset.py writes includes the corner's models, the cells and analog/idl_tdc.sp, sets
* the parameters below, then takes the section common and one of the sections tdc and pfd:
*   t0     time of ref's first rising edge at its source
*   e0     div's delay behind ref at the sources in cycle 0 (the start)
*   edel   the same in odd cycles; edel2 in even cycles from cycle 2 (e at the pins is measured)
*   divhi  div's high time (the divider holds it high for 8 ring cycles: 2.0 ns at 4 GHz)

.lib common
* Supplies: the IP's VDD and a separate supply for the bench's drivers (as the loop bench).
VDD VDD 0 {vdd}
VDDL vddl 0 {vdd}
VSS VSS 0 0
* The bench's inverter: the devices of the kit's INVx2 (two 3-fin rvt fingers a side) without the
* cell's extracted network (attofarads behind ohms, time constants near 1e-20 s: stiff nodes on
* which trap rings at a large step). The bench's 50 ps largest step was checked with these
* (doc/notes/offset-bench-cost.md); they move the offsets by 0.1 to 0.25 ps against the kit cell.
.subckt offset_inv VSS VDD a y
Nn y a VSS VSS nmos_rvt nfin=6 l=20n $ INVx2's two 3-fin NMOS fingers
Np y a VDD VDD pmos_rvt nfin=6 l=20n $ INVx2's two 3-fin PMOS fingers
.ends offset_inv
* ref: 250 MHz, 50% duty, 20 ps edges, through 200 ohm into two inverters of INVx2's devices (the
* loop bench's reference driver, without the kit cell's parasitics).
Vref refs 0 pulse(0 {vdd} {t0} 20p 20p {2n-20p} 4n)
Rref refs refr 200
Xrefa VSS vddl refr refn offset_inv
Xrefb VSS vddl refn ref offset_inv
* div: the same driver, high for divhi. Three sources in series, each pulsing in its own cycles:
* cycle 0 alone, the odd cycles, the even cycles from cycle 2.
Vdiv0 divs div1 pulse(0 {vdd} {t0+e0} 20p 20p {divhi-20p} 1)
Vdiv1 div1 div2 pulse(0 {vdd} {t0+4n+edel} 20p 20p {divhi-20p} 8n)
Vdiv2 div2 0 pulse(0 {vdd} {t0+8n+edel2} 20p 20p {divhi-20p} 8n)
Rdiv divs divr 200
Xdiva VSS vddl divr divn offset_inv
Xdivb VSS vddl divn div offset_inv
* iref: 10 uA through a bench PMOS mirror from VDD (a real source impedance), as the loop bench.
Iset pbr 0 10u
Nbr1 pbr pbr VDD VDD pmos_lvt nfin=4 l=40n
Nbr2 iref pbr VDD VDD pmos_lvt nfin=4 l=40n
* The bias block, its I0 into vr held where the ring sits near 5 GHz (0.6 VDD, 0.42 V at tt).
Xbias VDD VSS iref vr vbp vbn idl_bias
Vvr vr 0 {0.6*vdd}
* Wire on every net between blocks (as idl_pll).
Cw_div1 div1 VSS {cwire*cscale*wires}
Cw_div2 div2 VSS {cwire*cscale*wires}
Cw_ref ref VSS {cwire*cscale*wires}
Cw_div div VSS {cwire*cscale*wires}
Cw_refn refn VSS {cwire*cscale*wires}
Cw_divn divn VSS {cwire*cscale*wires}
Cw_vbp vbp VSS {cwire*cscale*wires}
Cw_vbn vbn VSS {cwire*cscale*wires}
.endl common

.lib tdc
* The TDC as in idl_pll. The PFD's clock inputs (5 fins a side) are stood in for by an inverter of
* INVx2's devices on each clock: the PFD and the pump run in their own deck (section pfd), since
* in this one they doubled the time a cycle.
Xtdc VDD VSS ref div vbp vbn bit idl_tdc
Xlref VSS vddl ref lref offset_inv
Xldiv VSS vddl div ldiv offset_inv
* The integrator starts at vcm (the comparator's reference): idl_tdc_cp's 10 Mohm from vint to vcm
* sets it in the operating point (within about 1 mV). The latches of the gate and of the
* comparator start in a consistent rest state (the gate's flops cleared and armed; the StrongARM,
* which evaluates while its clock is high between cycles, with o1 high and o2 low, so q = bit = 0,
* and the select latch, transparent at the operating point, takes it): otherwise the operating
* point finds them metastable (vint = vcm balances the comparator) and a case stops with "timestep
* too small" as they resolve (doc/notes/offset-operating-point.md).
.ic v(xtdc.xsa.o1)={vdd} v(xtdc.xsa.o2)=0 v(xtdc.xsa.a1)=0 v(xtdc.xsa.a2)={vdd}
+ v(bit)=0 v(xtdc.bitb)={vdd} v(xtdc.xgate.q1)=0 v(xtdc.xgate.q2)=0
+ v(xtdc.xgate.q1b)={vdd} v(xtdc.xgate.q2b)={vdd} v(xtdc.xgate.m1)={vdd} v(xtdc.xgate.m2)={vdd}
+ v(xtdc.xgate.m1b)=0 v(xtdc.xgate.m2b)=0 v(xtdc.xgate.rst)=0
* The logic's input flop and wire on the comparator's bit.
Cbit bit VSS {1f*cscale}
Cw_lref lref VSS {cwire*cscale*wires}
Cw_ldiv ldiv VSS {cwire*cscale*wires}
.endl tdc

.lib pfd
* The PFD (enabled) and the pump at kp = 10 with the unit of idl_pll (nu = 4), its output into its
* own source held at vr's level, so its charge is read apart from I0. The TDC's clock inputs (a
* mux data input and a mux select on each clock) are stood in for by an inverter of INVx2's
* devices on each clock.
Xpfd VDD VSS ref div VDD up dn upb dnb idl_pfd
Xpump VDD VSS up dnb vbp vbn VSS VDD vrp idl_pump nu=4
Vvrp vrp 0 {0.6*vdd}
Xlref VSS vddl ref lref offset_inv
Xldiv VSS vddl div ldiv offset_inv
Cw_up up VSS {cwire*cscale*wires}
Cw_dn dn VSS {cwire*cscale*wires}
Cw_upb upb VSS {cwire*cscale*wires}
Cw_dnb dnb VSS {cwire*cscale*wires}
Cw_lref lref VSS {cwire*cscale*wires}
Cw_ldiv ldiv VSS {cwire*cscale*wires}
.endl pfd
