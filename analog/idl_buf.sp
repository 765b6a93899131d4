* idl_buf: the ring's output buffer, a tapered inverter chain.
* The ring node swings VSS to vr (0.40 to 0.60 V) while VDD is 0.665 to 0.735 V, so an inverter
* fed DC from it would switch near the top of the swing (design review finding R7). The first
* stage is therefore AC-coupled through Cc and self-biased at its own switching threshold by the
* feedback resistor Rf, so it slices the ring's waveform mid-swing whatever the gap VDD - vr.
* out (clk_out) drives the kit's BUFx12f_ASAP7_75t_R plus 5 fF of wire; odiv is a separate tap
* for the divider's first (TSPC) cell, so the divider's load does not skew clk_out.
* Load on the ring node: Cc in series with the first stage's gate, 0.30 to 0.37 fF effective
* (charge per rising edge over the swing, tt, 4 and 6.3 GHz; InuDriftLock: divider run at tt).
.subckt idl_buf VDD VSS in out odiv
* AC coupling: 2 fF against the first stage's ~0.3 fF gate keeps ~85% of the ring's swing at a.
Cc in a {2f*cscale}
* Self-bias: 1 Mohm moves a by < 20 mV in a half cycle at 4 GHz, and settles in a few ns.
Rf a b {1meg*rscale}
* Stage 1: the slicer, small to keep the ring's load low; n = p fins put its threshold near VDD/2.
Nn1 b a VSS VSS nmos_lvt nfin=2 l=20n $ small input: the ring sees it through Cc
Np1 b a VDD VDD pmos_lvt nfin=2 l=20n $ equal fins: threshold near VDD/2, duty near 50%
* Stage 2: taper x2, restores full-swing edges. Its threshold sits ~15 mV above stage 1's, so
* at the DC operating point (stage 1 held at its threshold by Rf) c and every later node rest at
* a rail instead of a chain of inverters all at mid-rail, which failed to converge (see the note
* on the buffer's operating point); b's edges are fast here, so the shift costs < 0.5% of duty.
Nn2 c b VSS VSS nmos_lvt nfin=4 l=20n $ taper x2 from stage 1
Np2 c b VDD VDD pmos_lvt nfin=5 l=20n $ one fin more than the NMOS: threshold skew for the DC point
* Stage 3: the clk_out branch, taper x2 again, drives stage 4.
Nn3 d c VSS VSS nmos_lvt nfin=8 l=20n $ taper x2
Np3 d c VDD VDD pmos_lvt nfin=8 l=20n $ symmetric edges
* Stage 4: clk_out, drives BUFx12f's input (~2 fF) plus 5 fF of wire with edges near 15 ps.
Nn4 out d VSS VSS nmos_lvt nfin=12 l=20n $ ~8 fF load at 6.3 GHz
Np4 out d VDD VDD pmos_lvt nfin=12 l=20n $ symmetric edges keep clk_out's duty
* Stage 5: the divider tap, from c so it does not load clk_out's branch.
Nn5 odiv c VSS VSS nmos_lvt nfin=4 l=20n $ drives the TSPC cell's clock (~1 fF)
Np5 odiv c VDD VDD pmos_lvt nfin=4 l=20n $ symmetric edges
* Local wire loads.
Cw_a a VSS {cwire*cscale*wires}
Cw_b b VSS {cwire*cscale*wires}
Cw_c c VSS {cwire*cscale*wires}
Cw_d d VSS {cwire*cscale*wires}
.ends idl_buf
