* idl_tdc_gate: the delta-sigma TDC's timing generator (mask, AND gating, comparator clock).
* Timed from the rising edges alone (design review R1 and the plan's second review, case 1):
* each channel's rising edge sets a static edge-triggered flop (q1 for c1a, q2 for c2a); the mask
* is q1 | q2, open from the earlier rising edge; rst = q1 & q2 through a delay of about 100 ps
* clears both flops after the later edge, whatever the clocks' levels then. The pulses are the
* non-overlap of the two flops, up = q1.!q2 and dn = q2.!q1 (gated off by rst so that the two
* flops' reset does not glitch them), so each is as wide as the edge difference whatever the
* clocks' high times. cmpclk = !(q1 | q2): it rises once both flops are cleared (the pulses have
* ended and the pump has settled) and falls at the next cycle's earlier edge, so the comparator
* decides once a reference cycle, about 180 ps after the later edge, and holds through the rest.
*
* Each flop (D tied high): an arming latch m, set while the clock is low and rst is low, cleared by
* rst; and the output latch q, set by clk & m, cleared by rst. Both latches are cross-coupled NOR2
* pairs: static, so a flop holds for the whole 4 ns cycle (a dynamic node would droop by leakage).
* Every device but the reset's delay stages is twice its first size, for the threshold mismatch
* law: the seeds' sigma of the TDC's zero comes mostly from this timing path and the muxes, and
* grows with the wire loads (doc/notes/tdc-gate-wire2.md).
.subckt idl_tdc_gate VDD VSS c1a c2a up dn cmpclk
* ---------------- channel 1 (c1a -> q1) ----------------
Nn1ck c1b c1a VSS VSS nmos_lvt nfin=4 l=20n $ clock inverter, same in both channels
Np1ck c1b c1a VDD VDD pmos_lvt nfin=4 l=20n $ equal fins: the edge into s2 is the measured one
* s1 = NOR(c1a, rst): arming request (clock low, not in reset)
Nn1sa s1 c1a VSS VSS nmos_lvt nfin=2 l=20n $ arming: 2 fins, its mismatch moves the TDC's zero
Nn1sb s1 rst VSS VSS nmos_lvt nfin=2 l=20n $ 2 fins, as Nn1sa
Np1sa s1p c1a VDD VDD pmos_lvt nfin=2 l=20n $ 2 fins, as Nn1sa
Np1sb s1 rst s1p VDD pmos_lvt nfin=2 l=20n $ 2 fins, as Nn1sa
* arming latch: m1 = NOR(rst, m1b), m1b = NOR(s1, m1)
Nn1ma m1 rst VSS VSS nmos_lvt nfin=2 l=20n $ 2 fins, as Nn1sa
Nn1mb m1 m1b VSS VSS nmos_lvt nfin=2 l=20n $ 2 fins, as Nn1sa
Np1ma m1p rst VDD VDD pmos_lvt nfin=2 l=20n $ 2 fins, as Nn1sa
Np1mb m1 m1b m1p VDD pmos_lvt nfin=2 l=20n $ 2 fins, as Nn1sa
Nn1na m1b s1 VSS VSS nmos_lvt nfin=2 l=20n $ 2 fins, as Nn1sa
Nn1nb m1b m1 VSS VSS nmos_lvt nfin=2 l=20n $ 2 fins, as Nn1sa
Np1na m1bp s1 VDD VDD pmos_lvt nfin=2 l=20n $ 2 fins, as Nn1sa
Np1nb m1b m1 m1bp VDD pmos_lvt nfin=2 l=20n $ 2 fins, as Nn1sa
* set = NOR(c1b, m1b) = c1a & m1: the timing path
Nn1ta t1 c1b VSS VSS nmos_lvt nfin=4 l=20n $ timing path: 4 fins
Nn1tb t1 m1b VSS VSS nmos_lvt nfin=4 l=20n $ 4 fins
Np1tb t1p m1b VDD VDD pmos_lvt nfin=4 l=20n $ static input at the rail, so the clock input's
Np1ta t1 c1b t1p VDD pmos_lvt nfin=4 l=20n $ device is next to the output: the faster rise
* output latch: q1b = NOR(t1, q1), q1 = NOR(rst, q1b)
Nn1qa q1b t1 VSS VSS nmos_lvt nfin=4 l=20n $ timing path: 4 fins
Nn1qb q1b q1 VSS VSS nmos_lvt nfin=4 l=20n $ 4 fins
Np1qb q1bp q1 VDD VDD pmos_lvt nfin=4 l=20n $ 4 fins
Np1qa q1b t1 q1bp VDD pmos_lvt nfin=4 l=20n $ 4 fins
Nn1ra q1 rst VSS VSS nmos_lvt nfin=4 l=20n $ q drives only its latch and one NOR3: kept light
Nn1rb q1 q1b VSS VSS nmos_lvt nfin=4 l=20n $ 4 fins
Np1ra q1p rst VDD VDD pmos_lvt nfin=8 l=20n $ rst is low while q1 rises: rail side; 8 fins: q1 ends dn
Np1rb q1 q1b q1p VDD pmos_lvt nfin=8 l=20n $ timing input next to the output; 8 fins: fast rise
* ---------------- channel 2 (c2a -> q2), identical ----------------
Nn2ck c2b c2a VSS VSS nmos_lvt nfin=4 l=20n $ as channel 1
Np2ck c2b c2a VDD VDD pmos_lvt nfin=4 l=20n $ as channel 1
Nn2sa s2 c2a VSS VSS nmos_lvt nfin=2 l=20n $ as channel 1
Nn2sb s2 rst VSS VSS nmos_lvt nfin=2 l=20n $ as channel 1
Np2sa s2p c2a VDD VDD pmos_lvt nfin=2 l=20n $ as channel 1
Np2sb s2 rst s2p VDD pmos_lvt nfin=2 l=20n $ as channel 1
Nn2ma m2 rst VSS VSS nmos_lvt nfin=2 l=20n $ as channel 1
Nn2mb m2 m2b VSS VSS nmos_lvt nfin=2 l=20n $ as channel 1
Np2ma m2p rst VDD VDD pmos_lvt nfin=2 l=20n $ as channel 1
Np2mb m2 m2b m2p VDD pmos_lvt nfin=2 l=20n $ as channel 1
Nn2na m2b s2 VSS VSS nmos_lvt nfin=2 l=20n $ as channel 1
Nn2nb m2b m2 VSS VSS nmos_lvt nfin=2 l=20n $ as channel 1
Np2na m2bp s2 VDD VDD pmos_lvt nfin=2 l=20n $ as channel 1
Np2nb m2b m2 m2bp VDD pmos_lvt nfin=2 l=20n $ as channel 1
Nn2ta t2 c2b VSS VSS nmos_lvt nfin=4 l=20n $ as channel 1
Nn2tb t2 m2b VSS VSS nmos_lvt nfin=4 l=20n $ as channel 1
Np2tb t2p m2b VDD VDD pmos_lvt nfin=4 l=20n $ as channel 1
Np2ta t2 c2b t2p VDD pmos_lvt nfin=4 l=20n $ as channel 1
Nn2qa q2b t2 VSS VSS nmos_lvt nfin=4 l=20n $ as channel 1
Nn2qb q2b q2 VSS VSS nmos_lvt nfin=4 l=20n $ as channel 1
Np2qb q2bp q2 VDD VDD pmos_lvt nfin=4 l=20n $ as channel 1
Np2qa q2b t2 q2bp VDD pmos_lvt nfin=4 l=20n $ as channel 1
Nn2ra q2 rst VSS VSS nmos_lvt nfin=4 l=20n $ as channel 1
Nn2rb q2 q2b VSS VSS nmos_lvt nfin=4 l=20n $ as channel 1
Np2ra q2p rst VDD VDD pmos_lvt nfin=8 l=20n $ as channel 1
Np2rb q2 q2b q2p VDD pmos_lvt nfin=8 l=20n $ as channel 1
* ---------------- reset: rst = q1 & q2 = !(q1b | q2b), delayed about 100 ps ----------------
* Taken from q1b and q2b (not q1, q2) so that q1 and q2, whose rise ends the pulses, stay light.
Nnra ra q1b VSS VSS nmos_lvt nfin=1 l=20n $ NOR2, minimum: its delay is wanted
Nnrb ra q2b VSS VSS nmos_lvt nfin=1 l=20n $ NOR2
Npra rai q1b VDD VDD pmos_lvt nfin=1 l=20n $ NOR2
Nprb ra q2b rai VDD pmos_lvt nfin=1 l=20n $ NOR2
Cra ra VSS {2f*cscale} $ with Crb, sets the ~100 ps from the later edge to rst
Nnrc rb ra VSS VSS nmos_lvt nfin=1 l=20n $ delay stage into Crb
Nprc rb ra VDD VDD pmos_lvt nfin=1 l=20n $ delay stage
Crb rb VSS {2f*cscale} $ see Cra
Nnre rst rb VSS VSS nmos_lvt nfin=6 l=20n $ drives ten gates (about 2 fF) with a sharp edge
Npre rst rb VDD VDD pmos_lvt nfin=6 l=20n $ matches
* ---------------- start-edge delay: q1d, q2d = q1b, q2b through two inverters ----------------
* The pulse starts from q1b falling and ends from q2 rising, one latch stage later and through the
* NOR3's fast pull-down instead of its slow series pull-up. Two inverters on the start edge match
* that, so the NOR3 can be strong (sharp edges: a weak one lost up to 5 ps on 20 ps pulses).
Nn1d1 q1x q1b VSS VSS nmos_lvt nfin=4 l=20n $ start-edge delay: 2 + 1 fins put the width error within 1 ps (gate bench), doubled with the rest
Np1d1 q1x q1b VDD VDD pmos_lvt nfin=4 l=20n $ start-edge delay
Nn1d2 q1d q1x VSS VSS nmos_lvt nfin=2 l=20n $ start-edge delay
Np1d2 q1d q1x VDD VDD pmos_lvt nfin=2 l=20n $ start-edge delay
Nn2d1 q2x q2b VSS VSS nmos_lvt nfin=4 l=20n $ as channel 1
Np2d1 q2x q2b VDD VDD pmos_lvt nfin=4 l=20n $ as channel 1
Nn2d2 q2d q2x VSS VSS nmos_lvt nfin=2 l=20n $ as channel 1
Np2d2 q2d q2x VDD VDD pmos_lvt nfin=2 l=20n $ as channel 1
* ---------------- pulses: up = q1.!q2.!rst, dn = q2.!q1.!rst (NOR3 of q1d, q2, rst) ----------------
* Both edges of up reach the NOR3 through the same number of stages from their clock: the start
* from q1d (q1b through two inverters) falling, the end from q2 rising. 6 fins in the series PMOS
* keep the rise sharp, so short pulses keep their width.
Nnua up q1d VSS VSS nmos_lvt nfin=2 l=20n $ pull-down from q1d (its falling edge ends nothing)
Nnub up q2 VSS VSS nmos_lvt nfin=2 l=20n $ pull-down from q2: ends the pulse
Nnuc up rst VSS VSS nmos_lvt nfin=2 l=20n $ pull-down from rst: holds up low during reset
Npuc upp1 rst VDD VDD pmos_lvt nfin=6 l=20n $ rst is low by then: rail side
Npub upp2 q2 upp1 VDD pmos_lvt nfin=6 l=20n $ series PMOS: sized for the width match
Npua up q1d upp2 VDD pmos_lvt nfin=6 l=20n $ starts the pulse: next to the output
Nnda dn q2d VSS VSS nmos_lvt nfin=2 l=20n $ mirror of up
Nndb dn q1 VSS VSS nmos_lvt nfin=2 l=20n $ mirror of up
Nndc dn rst VSS VSS nmos_lvt nfin=2 l=20n $ mirror of up
Npdc dnp1 rst VDD VDD pmos_lvt nfin=6 l=20n $ mirror of up
Npdb dnp2 q1 dnp1 VDD pmos_lvt nfin=6 l=20n $ mirror of up
Npda dn q2d dnp2 VDD pmos_lvt nfin=6 l=20n $ mirror of up
* ---------------- comparator clock: cmpclk = !(q1 | q2) = q1b & q2b ----------------
Nnca cka q1b ncka VSS nmos_lvt nfin=2 l=20n $ NAND2 from q1b, q2b (keeps q1, q2 light), 2 fins
Nncb ncka q2b VSS VSS nmos_lvt nfin=2 l=20n $ NAND2
Npca cka q1b VDD VDD pmos_lvt nfin=2 l=20n $ NAND2
Npcb cka q2b VDD VDD pmos_lvt nfin=2 l=20n $ NAND2
Nncc cmpclk cka VSS VSS nmos_lvt nfin=4 l=20n $ drives the StrongARM's clock (about 1 fF) and the wire
Npcc cmpclk cka VDD VDD pmos_lvt nfin=4 l=20n $ matches
* ---------------- local wire loads ----------------
Cw_c1b c1b VSS {cwire*cscale*wires}
Cw_s1 s1 VSS {cwire*cscale*wires}
Cw_s1p s1p VSS {cwire*cscale*wires}
Cw_m1 m1 VSS {cwire*cscale*wires}
Cw_m1p m1p VSS {cwire*cscale*wires}
Cw_m1b m1b VSS {cwire*cscale*wires}
Cw_m1bp m1bp VSS {cwire*cscale*wires}
Cw_t1 t1 VSS {cwire*cscale*wires}
Cw_t1p t1p VSS {cwire*cscale*wires}
Cw_q1 q1 VSS {cwire*cscale*wires}
Cw_q1p q1p VSS {cwire*cscale*wires}
Cw_q1b q1b VSS {cwire*cscale*wires}
Cw_q1bp q1bp VSS {cwire*cscale*wires}
Cw_c2b c2b VSS {cwire*cscale*wires}
Cw_s2 s2 VSS {cwire*cscale*wires}
Cw_s2p s2p VSS {cwire*cscale*wires}
Cw_m2 m2 VSS {cwire*cscale*wires}
Cw_m2p m2p VSS {cwire*cscale*wires}
Cw_m2b m2b VSS {cwire*cscale*wires}
Cw_m2bp m2bp VSS {cwire*cscale*wires}
Cw_t2 t2 VSS {cwire*cscale*wires}
Cw_t2p t2p VSS {cwire*cscale*wires}
Cw_q2 q2 VSS {cwire*cscale*wires}
Cw_q2p q2p VSS {cwire*cscale*wires}
Cw_q2b q2b VSS {cwire*cscale*wires}
Cw_q2bp q2bp VSS {cwire*cscale*wires}
Cw_ra ra VSS {cwire*cscale*wires}
Cw_rai rai VSS {cwire*cscale*wires}
Cw_rb rb VSS {cwire*cscale*wires}
Cw_rst rst VSS {cwire*cscale*wires}
Cw_upp1 upp1 VSS {cwire*cscale*wires}
Cw_upp2 upp2 VSS {cwire*cscale*wires}
Cw_dnp1 dnp1 VSS {cwire*cscale*wires}
Cw_dnp2 dnp2 VSS {cwire*cscale*wires}
Cw_q1x q1x VSS {cwire*cscale*wires}
Cw_q1d q1d VSS {cwire*cscale*wires}
Cw_q2x q2x VSS {cwire*cscale*wires}
Cw_q2d q2d VSS {cwire*cscale*wires}
Cw_cka cka VSS {cwire*cscale*wires}
Cw_ncka ncka VSS {cwire*cscale*wires}
.ends idl_tdc_gate
