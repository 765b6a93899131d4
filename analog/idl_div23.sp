* idl_div23: a 2/3 dual-modulus cell in static CMOS (the divider's second to fourth cells, whose
* input clocks are at most 3.5 GHz).
* Function (the same as idl_div23_tspc, two flip-flops on ck's rising edge):
*   q+ = not(q or (p and m))   o = q      divides by 2; by 3 when p and m
*   m+ = modin and q           modout = m
* Flip-flops: static transmission-gate master-slave, master transparent while ck is low, each
* with a clocked feedback inverter so a state holds at any clock rate. The clock's complement
* ckb is made once in the cell.
.subckt idl_div23 VDD VSS ck p modin modout o
*
* ---- local clock complement
Npc ckb ck VDD VDD pmos_lvt nfin=2 l=20n $ drives four transmission gates and two clocked inverters (~1 fF)
Nnc ckb ck VSS VSS nmos_lvt nfin=2 l=20n $ equal fins: ckb's edges symmetric
*
* ---- next-state logic
* dq = AOI21: not(q or (p and m))
Npa1 dq1 q VDD VDD pmos_lvt nfin=2 l=20n $ AOI pull-up: q in series with (p parallel m)
Npa2 dq p dq1 VDD pmos_lvt nfin=2 l=20n $ p branch
Npa3 dq m dq1 VDD pmos_lvt nfin=2 l=20n $ m branch
Nna1 dq q VSS VSS nmos_lvt nfin=1 l=20n $ toggle path, one device
Nna2 dq m dq2 VSS nmos_lvt nfin=2 l=20n $ swallow path, two in series: double fins
Nna3 dq2 p VSS VSS nmos_lvt nfin=2 l=20n $ p, static
* dm = NAND2: not(modin and q); flip-flop M stores it and m is its complement output
Npn1 dm modin VDD VDD pmos_lvt nfin=1 l=20n $ NAND pull-up
Npn2 dm q VDD VDD pmos_lvt nfin=1 l=20n $ NAND pull-up
Nnn1 dm modin dn1 VSS nmos_lvt nfin=2 l=20n $ series pull-down: double fins
Nnn2 dn1 q VSS VSS nmos_lvt nfin=2 l=20n $ series pull-down
*
* ---- flip-flop Q: master (dq -> qa, transparent ck low), slave (qa's complement -> q)
Ntq1p qa ck dq VDD pmos_lvt nfin=1 l=20n $ master input gate, on while ck low
Ntq1n qa ckb dq VSS nmos_lvt nfin=1 l=20n $ master input gate
Npq1 qab qa VDD VDD pmos_lvt nfin=1 l=20n $ master inverter
Nnq1 qab qa VSS VSS nmos_lvt nfin=1 l=20n $ master inverter
Npq2 qf1 qab VDD VDD pmos_lvt nfin=1 l=20n $ master keeper (clocked inverter, on while ck high)
Npq3 qa ckb qf1 VDD pmos_lvt nfin=1 l=20n $ keeper clock
Nnq2 qa ck qf2 VSS nmos_lvt nfin=1 l=20n $ keeper clock
Nnq3 qf2 qab VSS VSS nmos_lvt nfin=1 l=20n $ keeper
Ntq2p qs ckb qab VDD pmos_lvt nfin=1 l=20n $ slave input gate, on while ck high
Ntq2n qs ck qab VSS nmos_lvt nfin=1 l=20n $ slave input gate
Npq4 q qs VDD VDD pmos_lvt nfin=3 l=20n $ slave inverter: drives o (the next cell's clock or div)
Nnq4 q qs VSS VSS nmos_lvt nfin=3 l=20n $ equal fins: o's edges symmetric
Npq5 qf3 q VDD VDD pmos_lvt nfin=1 l=20n $ slave keeper (on while ck low)
Npq6 qs ck qf3 VDD pmos_lvt nfin=1 l=20n $ keeper clock
Nnq5 qs ckb qf4 VSS nmos_lvt nfin=1 l=20n $ keeper clock
Nnq6 qf4 q VSS VSS nmos_lvt nfin=1 l=20n $ keeper
* o: a separate inverter pair keeps the parent's load off the state node q
Npo1 ob q VDD VDD pmos_lvt nfin=2 l=20n $ output buffer, first stage
Nno1 ob q VSS VSS nmos_lvt nfin=2 l=20n $ equal fins
Npo2 o ob VDD VDD pmos_lvt nfin=4 l=20n $ drives the next cell's clock, or div into the PFD and TDC (~3 fF)
Nno2 o ob VSS VSS nmos_lvt nfin=4 l=20n $ equal fins: div's edges symmetric
*
* ---- flip-flop M: stores dm = not(m); m is the slave's internal complement node
Ntm1p ma ck dm VDD pmos_lvt nfin=1 l=20n $ master input gate, on while ck low
Ntm1n ma ckb dm VSS nmos_lvt nfin=1 l=20n $ master input gate
Npm1 mab ma VDD VDD pmos_lvt nfin=1 l=20n $ master inverter
Nnm1 mab ma VSS VSS nmos_lvt nfin=1 l=20n $ master inverter
Npm2 mf1 mab VDD VDD pmos_lvt nfin=1 l=20n $ master keeper
Npm3 ma ckb mf1 VDD pmos_lvt nfin=1 l=20n $ keeper clock
Nnm2 ma ck mf2 VSS nmos_lvt nfin=1 l=20n $ keeper clock
Nnm3 mf2 mab VSS VSS nmos_lvt nfin=1 l=20n $ keeper
Ntm2p ms ckb mab VDD pmos_lvt nfin=1 l=20n $ slave input gate, on while ck high
Ntm2n ms ck mab VSS nmos_lvt nfin=1 l=20n $ slave input gate
Npm4 mq ms VDD VDD pmos_lvt nfin=1 l=20n $ slave inverter: mq = not(m)
Nnm4 mq ms VSS VSS nmos_lvt nfin=1 l=20n $ slave inverter
Npm5 mf3 mq VDD VDD pmos_lvt nfin=1 l=20n $ slave keeper
Npm6 ms ck mf3 VDD pmos_lvt nfin=1 l=20n $ keeper clock
Nnm5 ms ckb mf4 VSS nmos_lvt nfin=1 l=20n $ keeper clock
Nnm6 mf4 mq VSS VSS nmos_lvt nfin=1 l=20n $ keeper
* m = not(mq): a real inverter, so the AOI and modout do not load the slave's storage node
Npm7 m mq VDD VDD pmos_lvt nfin=2 l=20n $ drives the AOI and the previous cell's modin (~1 fF)
Nnm7 m mq VSS VSS nmos_lvt nfin=2 l=20n $ equal fins
Npm8 modout mq VDD VDD pmos_lvt nfin=2 l=20n $ modout: separate driver, the same logic value as m
Nnm8 modout mq VSS VSS nmos_lvt nfin=2 l=20n $ equal fins
*
* ---- local wire loads
Cw_ckb ckb VSS {cwire*cscale*wires}
Cw_dq dq VSS {cwire*cscale*wires}
Cw_dq1 dq1 VSS {cwire*cscale*wires}
Cw_dq2 dq2 VSS {cwire*cscale*wires}
Cw_dm dm VSS {cwire*cscale*wires}
Cw_dn1 dn1 VSS {cwire*cscale*wires}
Cw_qa qa VSS {cwire*cscale*wires}
Cw_qab qab VSS {cwire*cscale*wires}
Cw_qf1 qf1 VSS {cwire*cscale*wires}
Cw_qf2 qf2 VSS {cwire*cscale*wires}
Cw_qs qs VSS {cwire*cscale*wires}
Cw_q q VSS {cwire*cscale*wires}
Cw_qf3 qf3 VSS {cwire*cscale*wires}
Cw_qf4 qf4 VSS {cwire*cscale*wires}
Cw_ob ob VSS {cwire*cscale*wires}
Cw_ma ma VSS {cwire*cscale*wires}
Cw_mab mab VSS {cwire*cscale*wires}
Cw_mf1 mf1 VSS {cwire*cscale*wires}
Cw_mf2 mf2 VSS {cwire*cscale*wires}
Cw_ms ms VSS {cwire*cscale*wires}
Cw_mq mq VSS {cwire*cscale*wires}
Cw_mf3 mf3 VSS {cwire*cscale*wires}
Cw_mf4 mf4 VSS {cwire*cscale*wires}
Cw_m m VSS {cwire*cscale*wires}
.ends idl_div23
