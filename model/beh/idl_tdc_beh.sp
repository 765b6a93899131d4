* idl_tdc_beh: behavioural stand-in for the delta-sigma TDC parent idl_tdc (same ports).
*   b = 1 delays ref by tau (c1a = ref + tau, c2a = div); b = 0 delays div (c1a = ref, c2a = div + tau).
*   Each channel's rising edge sets a flop; up = f1.!f2, dn = f2.!f1; both reset 100 ps after the
*   later edge, so the pulses follow the rising edges alone, whatever the high times.
*   The integrator takes +icp during up and -icp during dn on cint; the comparator samples
*   vint > vcm at cmpclk (80 ps after the later edge: the integration is over); the new bit reaches the mux selects only while
*   ref, div and the delay's output are all low.
.subckt idl_tdc_beh VDD VSS ref div vbp vbn bit tau=40p icp=15u cint=30f
Aadc [ref div] [dref ddiv] tdcb_adc
* the select latch: open only while ref, div and the delay's output are all low
Anor [dref ddiv dd] lowall tdcb_nor
Asel q lowall NULL NULL sel selb tdcb_latch
* mux into tau: sel ? ref : div
Aa1 [sel dref] m1 tdcb_and
Aa2 [selb ddiv] m2 tdcb_and
Ao1 [m1 m2] din tdcb_or
Adly din dd tdcb_delay
* channel 1: sel ? dd : ref ; channel 2: sel ? div : dd
Ab1 [sel dd] n1 tdcb_and
Ab2 [selb dref] n2 tdcb_and
Ao2 [n1 n2] c1a tdcb_or
Ac1 [sel ddiv] k1 tdcb_and
Ac2 [selb dd] k2 tdcb_and
Ao3 [k1 k2] c2a tdcb_or
* edge-triggered gate
Aone one tdcb_one
Af1 one c1a NULL rst f1 f1b tdcb_ff
Af2 one c2a NULL rst f2 f2b tdcb_ff
Aboth [f1 f2] both tdcb_and
Adrst both rst tdcb_mask
Aup [f1 f2b] up tdcb_and
Adn [f2 f1b] dn tdcb_and
Acmp both cmpclk tdcb_cmpdly
Adac [up dn] [upa dna] tdcb_dac
* integrator
Bcp VSS vint I = {icp}*(v(upa)-v(dna))/{vdd}
Cint vint VSS {cint}
Rleak vint vcm 1e9
Vcm vcm VSS {vdd/2}
Acomp [vint] [vq] tdcb_cmp_adc
Affq vq cmpclk NULL NULL q qb tdcb_ff
Aout [q] [bit] tdcb_dac
.model tdcb_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model tdcb_cmp_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model tdcb_nor d_nor(rise_delay=1e-12 fall_delay=1e-12)
.model tdcb_latch d_dlatch(data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model tdcb_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model tdcb_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model tdcb_delay d_buffer(rise_delay={tau} fall_delay={tau})
.model tdcb_one d_pullup(load=0)
.model tdcb_ff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model tdcb_mask d_buffer(rise_delay=100e-12 fall_delay=1e-12)
.model tdcb_cmpdly d_buffer(rise_delay=80e-12 fall_delay=80e-12)
.model tdcb_dac dac_bridge(out_low=0 out_high={vdd} t_rise=2e-12 t_fall=2e-12)
.ends idl_tdc_beh
