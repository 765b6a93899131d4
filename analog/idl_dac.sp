* idl_dac: 10-bit binary-weighted PMOS current DAC from VDD into vr; d_i = 1 steers bit i's current
* into vr, d_i = 0 steers it to VSS (current steering: the sources never switch off, so their gates
* and drains see no glitch and the nominal code steps stay monotonic).
* Structure: a long PMOS from vbp (about 2.7 uA) into an NMOS diode, mirrored 1:1 into a PMOS diode
* (node vbr) of the units' own length and density, whose gate, filtered, is vbd. A unit (one LSB,
* about 0.26 uA) is 32 fins at l=1u; bit i is 2^i units in one device.
* Span: 1023 LSB, about 12% of I0 and 8 to 9% of f, so that adjacent bands overlap by 25% or more
* at the largest band step (band 0 to 1, about 6% of f); the LSB stays under 1 MHz of f at the
* fastest band (InuDriftLock: design review of the first loop, L8).
* Matching (InuDriftLock: design review of the second loop, M2). The 511 to 512 step's DNL has a
* sigma of about sqrt(1023) units' sigma, and the plan allows 4 LSB at 3 sigma, so a unit needs
* sigma_I/I near 3%: (gm/Id) x 27 mV / sqrt(nfin * L / 20 nm). The units' drop is capped by
* VDD - vr (about 0.17 V at ss 105 C at vr's ripple top), which fixes vdssat and with it the
* inversion level and gm/Id (about 23 at ss 105 C, 34 at ff 0 C): only area helps. 32 fins at l=1u
* give 0.68 mV and 2.3% at ff 0 C, with vdssat 125 mV at ss 105 C (5 mV above 1 fin at l=40n).
* The reference chain sets the span alone, each of its devices at about 1% or less.
* vbp is the bias block's consumers' diode (20 fins at l=20n, 3 uA a fin). Npr is long for area at
* the same Vsg, so its ratio to that diode moves with the process corner (about +5% at ss, -5% at
* ff, within 1% over temperature), and the span with it.
.subckt idl_dac VDD VSS vbp vr d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
Npr nr vbp VDD VDD pmos_lvt nfin=32 l=1u $ about 2.7 uA from vbp; 32 fins at l=1u for 1.1% (gm/Id about 16)
Nnd nr nr VSS VSS nmos_lvt nfin=24 l=2u $ NMOS diode; 24 fins at l=2u for about 1% (gm/Id about 15), Vgs low enough to keep Npr saturated at ss 105 C
Nnm vbr nr VSS VSS nmos_lvt nfin=24 l=2u $ 1:1 mirror into the PMOS diode, sized as Nnd
Npd vbr vbr VDD VDD pmos_lvt nfin=335 l=1u $ the units' density: 335 / 32 = 10.5 units, sets the LSB (0.26 uA at tt)
* Gate filter on vbd, 5 kohm and 10 pF plus the units' gate capacitance (11 to 14 pF): pole 1.2
* to 1.7 MHz for Rbd, 0.33 to 0.5 MHz with the diode's 1/gm (10 to 16 kohm) in series, below the
* loop's 5.5 to 8.4 MHz. The units' gate current (65 nA at ss 105 C, 33,000 fins at l=1u) flows in
* Rbd, so Rbd is 5 kohm (0.4 mV, 0.9% of the current there) where 1 fin a unit had 100 kohm. With
* 5 pF the DAC's noise into vr came out as before at the loop's code near 6 GHz at ss; 10 pF takes
* it below (doc/runs/match-dac.md).
Rbd vbr vbd {5k*rscale} $ vbd filter; carries only the units' gate current
Cbd vbd VDD {10p*cscale} $ MOM, about 5 fF/um2 (estimate): about 2,000 um2, 45 x 45 um; also holds vbd against the steering switches
Cw_nr nr VSS {cwire*cscale*wires}
Cw_vbr vbr VSS {cwire*cscale*wires}
* Per bit: unit source (2^i units), two steering switches and the inverter that makes d_i's
* complement. Steering switches scale with the bit's current (2^i / 4 fins, at least 1) so that every
* bit's source sees the same small drop (about 8 mV) and the binary ratios hold at the MSB step.
* The inverters are minimum size: they drive only the switch gates, which move once per code change.
Nu0 s0 vbd VDD VDD pmos_lvt nfin=32 l=1u $ bit 0: 1 unit, 0.26 uA
Nv0 vr db0 s0 VDD pmos_lvt nfin=1 l=20n $ steers into vr when d0 = 1
Nk0 VSS d0 s0 VDD pmos_lvt nfin=1 l=20n $ steers to VSS when d0 = 0
Nip0 db0 d0 VDD VDD pmos_lvt nfin=1 l=20n $ complement of d0, minimum size
Nin0 db0 d0 VSS VSS nmos_lvt nfin=1 l=20n $ complement of d0, minimum size
Cw_s0 s0 VSS {cwire*cscale*wires}
Cw_db0 db0 VSS {cwire*cscale*wires}
Nu1 s1 vbd VDD VDD pmos_lvt nfin=64 l=1u $ bit 1: 2 units, 0.52 uA
Nv1 vr db1 s1 VDD pmos_lvt nfin=1 l=20n $ steers into vr when d1 = 1
Nk1 VSS d1 s1 VDD pmos_lvt nfin=1 l=20n $ steers to VSS when d1 = 0
Nip1 db1 d1 VDD VDD pmos_lvt nfin=1 l=20n $ complement of d1, minimum size
Nin1 db1 d1 VSS VSS nmos_lvt nfin=1 l=20n $ complement of d1, minimum size
Cw_s1 s1 VSS {cwire*cscale*wires}
Cw_db1 db1 VSS {cwire*cscale*wires}
Nu2 s2 vbd VDD VDD pmos_lvt nfin=128 l=1u $ bit 2: 4 units, 1.03 uA
Nv2 vr db2 s2 VDD pmos_lvt nfin=1 l=20n $ steers into vr when d2 = 1
Nk2 VSS d2 s2 VDD pmos_lvt nfin=1 l=20n $ steers to VSS when d2 = 0
Nip2 db2 d2 VDD VDD pmos_lvt nfin=1 l=20n $ complement of d2, minimum size
Nin2 db2 d2 VSS VSS nmos_lvt nfin=1 l=20n $ complement of d2, minimum size
Cw_s2 s2 VSS {cwire*cscale*wires}
Cw_db2 db2 VSS {cwire*cscale*wires}
Nu3 s3 vbd VDD VDD pmos_lvt nfin=256 l=1u $ bit 3: 8 units, 2.07 uA
Nv3 vr db3 s3 VDD pmos_lvt nfin=2 l=20n $ steers into vr when d3 = 1
Nk3 VSS d3 s3 VDD pmos_lvt nfin=2 l=20n $ steers to VSS when d3 = 0
Nip3 db3 d3 VDD VDD pmos_lvt nfin=1 l=20n $ complement of d3, minimum size
Nin3 db3 d3 VSS VSS nmos_lvt nfin=1 l=20n $ complement of d3, minimum size
Cw_s3 s3 VSS {cwire*cscale*wires}
Cw_db3 db3 VSS {cwire*cscale*wires}
Nu4 s4 vbd VDD VDD pmos_lvt nfin=512 l=1u $ bit 4: 16 units, 4.13 uA
Nv4 vr db4 s4 VDD pmos_lvt nfin=4 l=20n $ steers into vr when d4 = 1
Nk4 VSS d4 s4 VDD pmos_lvt nfin=4 l=20n $ steers to VSS when d4 = 0
Nip4 db4 d4 VDD VDD pmos_lvt nfin=1 l=20n $ complement of d4, minimum size
Nin4 db4 d4 VSS VSS nmos_lvt nfin=1 l=20n $ complement of d4, minimum size
Cw_s4 s4 VSS {cwire*cscale*wires}
Cw_db4 db4 VSS {cwire*cscale*wires}
Nu5 s5 vbd VDD VDD pmos_lvt nfin=1024 l=1u $ bit 5: 32 units, 8.27 uA
Nv5 vr db5 s5 VDD pmos_lvt nfin=8 l=20n $ steers into vr when d5 = 1
Nk5 VSS d5 s5 VDD pmos_lvt nfin=8 l=20n $ steers to VSS when d5 = 0
Nip5 db5 d5 VDD VDD pmos_lvt nfin=1 l=20n $ complement of d5, minimum size
Nin5 db5 d5 VSS VSS nmos_lvt nfin=1 l=20n $ complement of d5, minimum size
Cw_s5 s5 VSS {cwire*cscale*wires}
Cw_db5 db5 VSS {cwire*cscale*wires}
Nu6 s6 vbd VDD VDD pmos_lvt nfin=2048 l=1u $ bit 6: 64 units, 16.5 uA
Nv6 vr db6 s6 VDD pmos_lvt nfin=16 l=20n $ steers into vr when d6 = 1
Nk6 VSS d6 s6 VDD pmos_lvt nfin=16 l=20n $ steers to VSS when d6 = 0
Nip6 db6 d6 VDD VDD pmos_lvt nfin=1 l=20n $ complement of d6, minimum size
Nin6 db6 d6 VSS VSS nmos_lvt nfin=1 l=20n $ complement of d6, minimum size
Cw_s6 s6 VSS {cwire*cscale*wires}
Cw_db6 db6 VSS {cwire*cscale*wires}
Nu7 s7 vbd VDD VDD pmos_lvt nfin=4096 l=1u $ bit 7: 128 units, 33.1 uA
Nv7 vr db7 s7 VDD pmos_lvt nfin=32 l=20n $ steers into vr when d7 = 1
Nk7 VSS d7 s7 VDD pmos_lvt nfin=32 l=20n $ steers to VSS when d7 = 0
Nip7 db7 d7 VDD VDD pmos_lvt nfin=1 l=20n $ complement of d7, minimum size
Nin7 db7 d7 VSS VSS nmos_lvt nfin=1 l=20n $ complement of d7, minimum size
Cw_s7 s7 VSS {cwire*cscale*wires}
Cw_db7 db7 VSS {cwire*cscale*wires}
Nu8 s8 vbd VDD VDD pmos_lvt nfin=8192 l=1u $ bit 8: 256 units, 66.2 uA
Nv8 vr db8 s8 VDD pmos_lvt nfin=64 l=20n $ steers into vr when d8 = 1
Nk8 VSS d8 s8 VDD pmos_lvt nfin=64 l=20n $ steers to VSS when d8 = 0
Nip8 db8 d8 VDD VDD pmos_lvt nfin=1 l=20n $ complement of d8, minimum size
Nin8 db8 d8 VSS VSS nmos_lvt nfin=1 l=20n $ complement of d8, minimum size
Cw_s8 s8 VSS {cwire*cscale*wires}
Cw_db8 db8 VSS {cwire*cscale*wires}
Nu9 s9 vbd VDD VDD pmos_lvt nfin=16384 l=1u $ bit 9: 512 units, 132.3 uA
Nv9 vr db9 s9 VDD pmos_lvt nfin=128 l=20n $ steers into vr when d9 = 1
Nk9 VSS d9 s9 VDD pmos_lvt nfin=128 l=20n $ steers to VSS when d9 = 0
Nip9 db9 d9 VDD VDD pmos_lvt nfin=1 l=20n $ complement of d9, minimum size
Nin9 db9 d9 VSS VSS nmos_lvt nfin=1 l=20n $ complement of d9, minimum size
Cw_s9 s9 VSS {cwire*cscale*wires}
Cw_db9 db9 VSS {cwire*cscale*wires}
Cw_vbd vbd VSS {cwire*cscale*wires}
.ends idl_dac
