* idl_pfd: tri-state phase-frequency detector, the proportional path's detector.
* Two resettable flops with D tied high (true single-phase clock, TSPC), one clocked by ref and
* one by div. up rises on ref's rising edge, dn on div's; when both are high the reset gate
* fires and, through a two-inverter delay, clears both. The overlap of up and dn in lock is the
* reset pulse (target <= 20 ps): long enough for the pump's switches to turn fully on, so the
* net charge keeps its slope through e = 0 (no dead zone).
* pen low holds both flops in reset (no pulses): the band search counts with the proportional
* path off ("InuDriftLock: design review of the plan", finding R4).
* Outputs: up, dn (active high) and upb, dnb (their complements). The true outputs go through two
* inverters and the complements through an always-on transmission gate and one inverter, so all
* four leave the flop's output q with the same two-stage delay; the pump takes up and dnb.
* Flop, per side (x: first stage, y = not q: second stage):
*   x is precharged high through two series PMOS (gate rst, gate clk) while clk is low, and is
*   pulled low by rst; y falls when clk rises with x high (NMOS stack clk over x), and is pulled
*   high by the PMOS on x when rst clears x. A weak keeper (a small inverter from q back to y)
*   holds y in either state for as long as a clock stays low or the other edge is missing.
*   The series PMOS on rst keeps the precharge from fighting rst when a clock is low at reset.
* Reset gate: r0 = not((yu + yd) & pen), an OAI21 (high when both flops have fired, or when pen
* is low), then two inverters to rst.
.subckt idl_pfd VDD VSS ref div pen up dn upb dnb
*
* ---- flop U, clocked by ref
Npu0 xu0 rst VDD VDD pmos_rvt nfin=2 l=20n $ precharge stack, off during reset; rvt: least leakage onto xu while it holds 0 for up to 2 ns
Npu1 xu ref xu0 VDD pmos_rvt nfin=2 l=20n $ precharge while ref is low; it has >= 300 ps, so rvt and 2 fins suffice
Nnu1 xu rst VSS VSS nmos_lvt nfin=4 l=20n $ reset pull-down: in the reset loop, lvt and 4 fins for a short pulse
Npu2 yu xu VDD VDD pmos_lvt nfin=3 l=20n $ pulls y high once x falls: in the reset loop, as the pull-down
Nnu2 yu ref su VSS nmos_lvt nfin=3 l=20n $ evaluate on ref's edge: clock device next to y (x arrives first); sets ref-to-up delay
Nnu3 su xu VSS VSS nmos_lvt nfin=3 l=20n $ matched to Nnu2, stack of two outruns the 1-fin keeper
Nkpu yu qu VDD VDD pmos_rvt nfin=1 l=20n $ keeper: holds y high while ref is low; 1 rvt fin, ~1/4 of the stack it yields to
Nknu yu qu VSS VSS nmos_rvt nfin=1 l=20n $ keeper: holds y low while up waits for the other edge; yields to the 3-fin Npu2
Npqu qu yu VDD VDD pmos_lvt nfin=2 l=20n $ q = not y: drives two output stages and the keeper
Nnqu qu yu VSS VSS nmos_lvt nfin=2 l=20n $ equal fins: ASAP7's PMOS and NMOS fins are near equal in drive
Npau au qu VDD VDD pmos_lvt nfin=2 l=20n $ first inverter of the true path, matches the gate Ntnu/Ntpu
Nnau au qu VSS VSS nmos_lvt nfin=2 l=20n $ as the PMOS
Npou up au VDD VDD pmos_lvt nfin=4 l=20n $ output up: drives the pump's 5-fin input inverter and wire, edges near 5 ps
Nnou up au VSS VSS nmos_lvt nfin=4 l=20n $ as the PMOS
Ntnu bu VDD qu VSS nmos_lvt nfin=2 l=20n $ always-on transmission gate: one inverter's delay in the complement path
Ntpu bu VSS qu VDD pmos_lvt nfin=2 l=20n $ as the NMOS, full swing both ways
Npbu upb bu VDD VDD pmos_lvt nfin=4 l=20n $ output upb, as up
Nnbu upb bu VSS VSS nmos_lvt nfin=4 l=20n $ as the PMOS
*
* ---- flop D, clocked by div (the same devices and sizes as flop U)
Npd0 xd0 rst VDD VDD pmos_rvt nfin=2 l=20n $ as Npu0
Npd1 xd div xd0 VDD pmos_rvt nfin=2 l=20n $ as Npu1
Nnd1 xd rst VSS VSS nmos_lvt nfin=4 l=20n $ as Nnu1
Npd2 yd xd VDD VDD pmos_lvt nfin=3 l=20n $ as Npu2
Nnd2 yd div sd VSS nmos_lvt nfin=3 l=20n $ as Nnu2
Nnd3 sd xd VSS VSS nmos_lvt nfin=3 l=20n $ as Nnu3
Nkpd yd qd VDD VDD pmos_rvt nfin=1 l=20n $ as Nkpu
Nknd yd qd VSS VSS nmos_rvt nfin=1 l=20n $ as Nknu
Npqd qd yd VDD VDD pmos_lvt nfin=2 l=20n $ as Npqu
Nnqd qd yd VSS VSS nmos_lvt nfin=2 l=20n $ as Nnqu
Npad ad qd VDD VDD pmos_lvt nfin=2 l=20n $ as Npau
Nnad ad qd VSS VSS nmos_lvt nfin=2 l=20n $ as Nnau
Npod dn ad VDD VDD pmos_lvt nfin=4 l=20n $ as Npou
Nnod dn ad VSS VSS nmos_lvt nfin=4 l=20n $ as Nnou
Ntnd bd VDD qd VSS nmos_lvt nfin=2 l=20n $ as Ntnu
Ntpd bd VSS qd VDD pmos_lvt nfin=2 l=20n $ as Ntpu
Npbd dnb bd VDD VDD pmos_lvt nfin=4 l=20n $ output dnb: drives the pump's 5-fin input inverter, as up
Nnbd dnb bd VSS VSS nmos_lvt nfin=4 l=20n $ as the PMOS
*
* ---- reset: r0 = not((yu + yd) & pen), then two inverters (the reset delay) to rst
Npra r0a yu VDD VDD pmos_lvt nfin=6 l=20n $ series pair: r0 rises when both y fall (both fired); 6 fins against the stack's slowness, it starts the pulse
Nprb r0 yd r0a VDD pmos_lvt nfin=6 l=20n $ as above
Nprc r0 pen VDD VDD pmos_lvt nfin=2 l=20n $ pen low forces reset; static, 2 fins
Nnra r0 yu r0m VSS nmos_lvt nfin=2 l=20n $ either y rising ends the pulse
Nnrb r0 yd r0m VSS nmos_lvt nfin=2 l=20n $ as above
Nnrc r0m pen VSS VSS nmos_lvt nfin=4 l=20n $ in series with both: twice the fins
Npr1 r1 r0 VDD VDD pmos_lvt nfin=3 l=20n $ delay inverter 1: about 3 ps; taper x3 from the OAI
Nnr1 r1 r0 VSS VSS nmos_lvt nfin=3 l=20n $ as the PMOS
Npr2 rst r1 VDD VDD pmos_lvt nfin=8 l=20n $ delay inverter 2: drives 12 fins of reset gates in the two flops, taper x2.7
Nnr2 rst r1 VSS VSS nmos_lvt nfin=8 l=20n $ as the PMOS
*
* ---- local wire loads
Cw_xu0 xu0 VSS {cwire*cscale*wires}
Cw_xu xu VSS {cwire*cscale*wires}
Cw_yu yu VSS {cwire*cscale*wires}
Cw_su su VSS {cwire*cscale*wires}
Cw_qu qu VSS {cwire*cscale*wires}
Cw_au au VSS {cwire*cscale*wires}
Cw_bu bu VSS {cwire*cscale*wires}
Cw_xd0 xd0 VSS {cwire*cscale*wires}
Cw_xd xd VSS {cwire*cscale*wires}
Cw_yd yd VSS {cwire*cscale*wires}
Cw_sd sd VSS {cwire*cscale*wires}
Cw_qd qd VSS {cwire*cscale*wires}
Cw_ad ad VSS {cwire*cscale*wires}
Cw_bd bd VSS {cwire*cscale*wires}
Cw_r0a r0a VSS {cwire*cscale*wires}
Cw_r0 r0 VSS {cwire*cscale*wires}
Cw_r0m r0m VSS {cwire*cscale*wires}
Cw_r1 r1 VSS {cwire*cscale*wires}
Cw_rst rst VSS {cwire*cscale*wires}
.ends idl_pfd
