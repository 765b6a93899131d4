* idl_tdc: the delta-sigma TDC, the integral path's detector (parent; the decks include the leaves).
* After "Phase Noise Measurement Techniques Using Delta-Sigma TDC" (Osawa et al., 2014), section II:
* a delay tau, three multiplexers, a timing generator with AND gating, a charge-pump integrator and
* a comparator, clocked once a reference cycle. Signs as in the block interfaces ("Signs and
* codes"): with bit = 1 ref is delayed by tau (c1a = ref + tau, c2a = div), with bit = 0 div is
* (c1a = ref, c2a = div + tau); up = c1a.!c2a charges vint, dn = c2a.!c1a discharges it, and the
* next bit = (vint > vcm), so E[2 bit - 1] = e/tau for |e| < tau, e = t(div) - t(ref).
* The select path (the plan's second review, case 2): the comparator's new bit reaches the three
* muxes only through a latch that is transparent while ref, div and the delay's output are all
* low (any = ref | div | dly), so no mux switches while a clock it carries is high. The OR and the
* latch are built from the same mux cell: any1 = div ? 1 : dly, any = ref ? 1 : any1,
* sel = any ? sel : bit. bit is the SR latch's full-swing output; it changes about 200 ps after
* the later edge and holds until the next cycle's, so it is settled at div's rising edge.
* ref and div each drive two mux data inputs and one mux select: equal loads on the two clocks.
.subckt idl_tdc VDD VSS ref div vbp vbn bit
* Clock steering: which clock enters tau, and delayed-or-direct for each channel.
XmA VDD VSS div ref sel tin idl_mux2
Xdly VDD VSS tin dly idl_tdc_delay
XmB VDD VSS ref dly sel c1a idl_mux2
XmC VDD VSS dly div sel c2a idl_mux2
* Timing generator, integrator, comparator.
Xgate VDD VSS c1a c2a up dn cmpclk idl_tdc_gate
Xcp VDD VSS up dn vbp vint vcm idl_tdc_cp
Xsa VDD VSS cmpclk vint vcm bit bitb idl_strongarm
* Select latch, open only while ref, div and dly are all low.
Xor1 VDD VSS dly VDD div any1 idl_mux2
Xor2 VDD VSS any1 VDD ref any idl_mux2
Xsel VDD VSS bit sel any sel idl_mux2
* vcm: the comparator's reference and the return of both pump sources between pulses. No divider:
* the DN sink's gate is vcm (idl_tdc_cp), so vcm settles where the sink takes the UP source's idle
* current, and with nothing else returning DC current into vcm the two are equal, mismatch
* included (the first cuts' dividers, 2 x 100 kohm and then 2 x 10 kohm, took the difference of
* two mismatched mirrors and left it in the pulses: doc/notes/offset-tdc-mismatch.md). vcm sits
* at the sink's Vgs, within about 30 mV of VDD/2 at the corners (idl_tdc_cp). vbn is no longer
* used inside the TDC; the port stays for the parents' interface.
* 500 fF: a 40 ps DN pulse steers the sink away from vcm and the UP source lifts vcm 1.2 mV, which
* adds about 1% to that pulse's current (about 0.2 ps of zero, estimate); RC about 2.4 ns with the
* sink's 1/gm (about 5 kohm), so vcm recovers within the reference cycle.
Cvcm vcm VSS {500f*cscale} $ holds the sink's gate through a pulse
* Local wire loads.
Cw_tin tin VSS {cwire*cscale*wires}
Cw_dly dly VSS {cwire*cscale*wires}
Cw_c1a c1a VSS {cwire*cscale*wires}
Cw_c2a c2a VSS {cwire*cscale*wires}
Cw_up up VSS {cwire*cscale*wires}
Cw_dn dn VSS {cwire*cscale*wires}
Cw_cmpclk cmpclk VSS {cwire*cscale*wires}
Cw_vint vint VSS {cwire*cscale*wires}
Cw_vcm vcm VSS {cwire*cscale*wires}
Cw_bitb bitb VSS {cwire*cscale*wires}
Cw_sel sel VSS {cwire*cscale*wires}
Cw_any1 any1 VSS {cwire*cscale*wires}
Cw_any any VSS {cwire*cscale*wires}
.ends idl_tdc
