* idl_dac: 10-bit binary-weighted PMOS current DAC from VDD into vr; d_i = 1 steers bit i's current
* into vr, d_i = 0 steers it to VSS (current steering: the sources never switch off, so their gates
* and drains see no glitch and the code steps stay monotonic).
* Structure: a unit of 1 fin at l=20n from vbp gives about 3 uA, 13 times the 230 nA LSB, so the DAC
* makes its own gate vbd: 1 fin from vbp (3 uA) into an NMOS diode, mirrored 1:1 into a PMOS diode of
* 13 fins at l=40n (node vbr), whose gate, filtered, is vbd: about 0.23 uA per unit fin at l=40n.
* Bit i is 2^i such fins.
* Span: 1023 LSB, about 12% of I0 and 8 to 9% of f, so that adjacent bands overlap by 25% or more
* at the largest band step (band 0 to 1, about 6% of f); the LSB stays under 1 MHz of f (the plan's
* DAC step) at the fastest band (InuDriftLock: design review of the first loop, L8; 16 fins and a
* 200 nA LSB gave 17% at the slow corner with the wider band bank).
* vbp is the bias block's consumers' diode, not I0's gate (idl_bias, L2), so the pump's leakage
* into it moves this reference by well under a code.
* l=40n for the units and their diode: twice the minimum for matching and less output conductance.
.subckt idl_dac VDD VSS vbp vr d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
Npr nr vbp VDD VDD pmos_lvt nfin=1 l=20n $ about 3 uA from vbp, the DAC's reference
Nnd nr nr VSS VSS nmos_lvt nfin=1 l=20n $ NMOS diode for the reference
Nnm vbr nr VSS VSS nmos_lvt nfin=1 l=20n $ 1:1 mirror, pulls the reference out of the PMOS diode
Npd vbr vbr VDD VDD pmos_lvt nfin=13 l=40n $ 3 uA / 13 fins: about 0.23 uA per unit fin (span for the band overlap)
* Gate filter on vbd, 100 kohm and 5 pF: pole 320 kHz (240 kHz at ss), far below the loop's 5.5 to
* 8.4 MHz. The reference chain (vbp's diode, Npr, Nnd, Nnm, Npd, iref's source) is mirrored up to
* 79 times into vr; unfiltered (200 fF on the diode's 1/gm, pole near 50 MHz) it gave 1.6 ps at
* ss (jitter budget, docs/runs/jitter.md). Only the units' gate current (about 0.2 nA at ss 105 C,
* 1023 fins at l=40n) flows in Rbd: 23 uV, about 0.05% of the DAC's current. Rbd's own noise at
* this pole is about 0.4 ps in the budget; 10 pF would take the DAC from 0.45 to 0.28 ps.
Rbd vbr vbd {100k*rscale} $ vbd filter; carries only the units' gate current
Cbd vbd VDD {5p*cscale} $ MOM, about 5 fF/um2 (estimate): about 1,000 um2, 32 x 32 um; also holds vbd against the steering switches
Cw_nr nr VSS {cwire*cscale}
Cw_vbr vbr VSS {cwire*cscale}
* Per bit: unit source (2^i fins, l=40n), two steering switches and the inverter that makes d_i's
* complement. Steering switches scale with the bit's current (2^i / 4 fins, at least 1) so that every
* bit's source sees the same small drop (about 8 mV) and the binary ratios hold at the MSB step.
* The inverters are minimum size: they drive only the switch gates, which move once per code change.
Nu0 s0 vbd VDD VDD pmos_lvt nfin=1 l=40n $ bit 0: 1 unit fins, 0.23 uA
Nv0 vr db0 s0 VDD pmos_lvt nfin=1 l=20n $ steers into vr when d0 = 1
Nk0 VSS d0 s0 VDD pmos_lvt nfin=1 l=20n $ steers to VSS when d0 = 0
Nip0 db0 d0 VDD VDD pmos_lvt nfin=1 l=20n $ complement of d0, minimum size
Nin0 db0 d0 VSS VSS nmos_lvt nfin=1 l=20n $ complement of d0, minimum size
Cw_s0 s0 VSS {cwire*cscale}
Cw_db0 db0 VSS {cwire*cscale}
Nu1 s1 vbd VDD VDD pmos_lvt nfin=2 l=40n $ bit 1: 2 unit fins, 0.46 uA
Nv1 vr db1 s1 VDD pmos_lvt nfin=1 l=20n $ steers into vr when d1 = 1
Nk1 VSS d1 s1 VDD pmos_lvt nfin=1 l=20n $ steers to VSS when d1 = 0
Nip1 db1 d1 VDD VDD pmos_lvt nfin=1 l=20n $ complement of d1, minimum size
Nin1 db1 d1 VSS VSS nmos_lvt nfin=1 l=20n $ complement of d1, minimum size
Cw_s1 s1 VSS {cwire*cscale}
Cw_db1 db1 VSS {cwire*cscale}
Nu2 s2 vbd VDD VDD pmos_lvt nfin=4 l=40n $ bit 2: 4 unit fins, 0.92 uA
Nv2 vr db2 s2 VDD pmos_lvt nfin=1 l=20n $ steers into vr when d2 = 1
Nk2 VSS d2 s2 VDD pmos_lvt nfin=1 l=20n $ steers to VSS when d2 = 0
Nip2 db2 d2 VDD VDD pmos_lvt nfin=1 l=20n $ complement of d2, minimum size
Nin2 db2 d2 VSS VSS nmos_lvt nfin=1 l=20n $ complement of d2, minimum size
Cw_s2 s2 VSS {cwire*cscale}
Cw_db2 db2 VSS {cwire*cscale}
Nu3 s3 vbd VDD VDD pmos_lvt nfin=8 l=40n $ bit 3: 8 unit fins, 1.84 uA
Nv3 vr db3 s3 VDD pmos_lvt nfin=2 l=20n $ steers into vr when d3 = 1
Nk3 VSS d3 s3 VDD pmos_lvt nfin=2 l=20n $ steers to VSS when d3 = 0
Nip3 db3 d3 VDD VDD pmos_lvt nfin=1 l=20n $ complement of d3, minimum size
Nin3 db3 d3 VSS VSS nmos_lvt nfin=1 l=20n $ complement of d3, minimum size
Cw_s3 s3 VSS {cwire*cscale}
Cw_db3 db3 VSS {cwire*cscale}
Nu4 s4 vbd VDD VDD pmos_lvt nfin=16 l=40n $ bit 4: 16 unit fins, 3.68 uA
Nv4 vr db4 s4 VDD pmos_lvt nfin=4 l=20n $ steers into vr when d4 = 1
Nk4 VSS d4 s4 VDD pmos_lvt nfin=4 l=20n $ steers to VSS when d4 = 0
Nip4 db4 d4 VDD VDD pmos_lvt nfin=1 l=20n $ complement of d4, minimum size
Nin4 db4 d4 VSS VSS nmos_lvt nfin=1 l=20n $ complement of d4, minimum size
Cw_s4 s4 VSS {cwire*cscale}
Cw_db4 db4 VSS {cwire*cscale}
Nu5 s5 vbd VDD VDD pmos_lvt nfin=32 l=40n $ bit 5: 32 unit fins, 7.36 uA
Nv5 vr db5 s5 VDD pmos_lvt nfin=8 l=20n $ steers into vr when d5 = 1
Nk5 VSS d5 s5 VDD pmos_lvt nfin=8 l=20n $ steers to VSS when d5 = 0
Nip5 db5 d5 VDD VDD pmos_lvt nfin=1 l=20n $ complement of d5, minimum size
Nin5 db5 d5 VSS VSS nmos_lvt nfin=1 l=20n $ complement of d5, minimum size
Cw_s5 s5 VSS {cwire*cscale}
Cw_db5 db5 VSS {cwire*cscale}
Nu6 s6 vbd VDD VDD pmos_lvt nfin=64 l=40n $ bit 6: 64 unit fins, 14.7 uA
Nv6 vr db6 s6 VDD pmos_lvt nfin=16 l=20n $ steers into vr when d6 = 1
Nk6 VSS d6 s6 VDD pmos_lvt nfin=16 l=20n $ steers to VSS when d6 = 0
Nip6 db6 d6 VDD VDD pmos_lvt nfin=1 l=20n $ complement of d6, minimum size
Nin6 db6 d6 VSS VSS nmos_lvt nfin=1 l=20n $ complement of d6, minimum size
Cw_s6 s6 VSS {cwire*cscale}
Cw_db6 db6 VSS {cwire*cscale}
Nu7 s7 vbd VDD VDD pmos_lvt nfin=128 l=40n $ bit 7: 128 unit fins, 29.4 uA
Nv7 vr db7 s7 VDD pmos_lvt nfin=32 l=20n $ steers into vr when d7 = 1
Nk7 VSS d7 s7 VDD pmos_lvt nfin=32 l=20n $ steers to VSS when d7 = 0
Nip7 db7 d7 VDD VDD pmos_lvt nfin=1 l=20n $ complement of d7, minimum size
Nin7 db7 d7 VSS VSS nmos_lvt nfin=1 l=20n $ complement of d7, minimum size
Cw_s7 s7 VSS {cwire*cscale}
Cw_db7 db7 VSS {cwire*cscale}
Nu8 s8 vbd VDD VDD pmos_lvt nfin=256 l=40n $ bit 8: 256 unit fins, 58.9 uA
Nv8 vr db8 s8 VDD pmos_lvt nfin=64 l=20n $ steers into vr when d8 = 1
Nk8 VSS d8 s8 VDD pmos_lvt nfin=64 l=20n $ steers to VSS when d8 = 0
Nip8 db8 d8 VDD VDD pmos_lvt nfin=1 l=20n $ complement of d8, minimum size
Nin8 db8 d8 VSS VSS nmos_lvt nfin=1 l=20n $ complement of d8, minimum size
Cw_s8 s8 VSS {cwire*cscale}
Cw_db8 db8 VSS {cwire*cscale}
Nu9 s9 vbd VDD VDD pmos_lvt nfin=512 l=40n $ bit 9: 512 unit fins, 117.8 uA
Nv9 vr db9 s9 VDD pmos_lvt nfin=128 l=20n $ steers into vr when d9 = 1
Nk9 VSS d9 s9 VDD pmos_lvt nfin=128 l=20n $ steers to VSS when d9 = 0
Nip9 db9 d9 VDD VDD pmos_lvt nfin=1 l=20n $ complement of d9, minimum size
Nin9 db9 d9 VSS VSS nmos_lvt nfin=1 l=20n $ complement of d9, minimum size
Cw_s9 s9 VSS {cwire*cscale}
Cw_db9 db9 VSS {cwire*cscale}
Cw_vbd vbd VSS {cwire*cscale}
.ends idl_dac
