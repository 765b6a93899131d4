* idl_ring: three-stage CMOS inverter ring supplied from vr (swing VSS to vr), with a 5-bit binary
* switched-capacitor band bank on each stage node. b_i = 1 switches capacitor i (weight 2^i) onto the
* node: larger band code, slower ring. The ring is fed by current (bias I0 + DAC + pump) into vr, so vr
* settles where the inverters carry that current and f is about I / (3 C vr): the band bank sets f by C.
* Measured by the tune bench at tt, 25 C (I0 1.84 mA, DAC 0 to 0.19 mA): 2.96 GHz (band 31, code 0)
* to 7.44 GHz (band 0, code 1023), vr 0.43 to 0.44 V. The range is set wide at tt so that ss 105 C
* (slower devices, cscale 1.15) can still reach 6.3 GHz and ff 0 C (cscale 0.85) 3.8 GHz: with an
* ideal 1.9 to 2.1 mA, band 0 reached 6.73 GHz at ss 105 C and band 31 3.54 GHz at ff 0 C (by hand).
.subckt idl_ring vr VSS b0 b1 b2 b3 b4 o1 o2 o3
* Inverters: l=40n (twice the minimum) for lower flicker noise, which sets a ring's phase noise.
* 420/630 fins: 2 mA flows at vr about 0.44 V at tt and 0.47 V at ss, so VDD - vr stays >= 0.19 V at
* ss (the PMOS current sources keep saturation) while the ring is starved only lightly.
* PMOS 1.5x the NMOS for about equal rise and fall on o-nodes (clk_out duty).
Nmp1 o1 o3 vr vr pmos_lvt nfin=630 l=40n $ stage 1 pull-up, see above
Nmn1 o1 o3 VSS VSS nmos_lvt nfin=420 l=40n $ stage 1 pull-down, see above
Nmp2 o2 o1 vr vr pmos_lvt nfin=630 l=40n $ stage 2 pull-up, see above
Nmn2 o2 o1 VSS VSS nmos_lvt nfin=420 l=40n $ stage 2 pull-down, see above
Nmp3 o3 o2 vr vr pmos_lvt nfin=630 l=40n $ stage 3 pull-up, see above
Nmn3 o3 o2 VSS VSS nmos_lvt nfin=420 l=40n $ stage 3 pull-down, see above
* Fixed load: with the inverters' own ~125 fF, 115 fF puts band 0 at 7.5 GHz at tt and 2.1 mA.
* Band capacitors: unit 9 fF (x 31 = 279 fF) takes the node from ~240 fF to ~520 fF, band 31 at 3.0 GHz.
* One band step is 2 to 4% of f; the DAC's span (7 to 8% of f) leaves adjacent bands overlapping by
* 44% or more of a band's span (tune bench, tt).
* Switches: NMOS at the capacitor's bottom plate, gate at full VDD from the band code; 12 fins (lvt,
* l=20n, about 700 ohm) per 9 fF unit keep R*C near 6 ps, so an on capacitor loads the node fully,
* while the off switch adds only its small drain capacitance in series with the capacitor.
Cf1 o1 VSS {100f*cscale} $ fixed node load, sets band 0
Cb10 o1 x10 {11.5f*cscale} $ band bit 0: 1 x 11.5 fF
Ns10 x10 b0 VSS VSS nmos_lvt nfin=15 l=20n $ 1 x 15 fins, R*C about 6 ps
Cw_x10 x10 VSS {cwire*cscale}
Cb11 o1 x11 {23f*cscale} $ band bit 1: 2 x 11.5 fF
Ns11 x11 b1 VSS VSS nmos_lvt nfin=30 l=20n $ 2 x 15 fins, R*C about 6 ps
Cw_x11 x11 VSS {cwire*cscale}
Cb12 o1 x12 {46f*cscale} $ band bit 2: 4 x 11.5 fF
Ns12 x12 b2 VSS VSS nmos_lvt nfin=60 l=20n $ 4 x 15 fins, R*C about 6 ps
Cw_x12 x12 VSS {cwire*cscale}
Cb13 o1 x13 {92f*cscale} $ band bit 3: 8 x 11.5 fF
Ns13 x13 b3 VSS VSS nmos_lvt nfin=120 l=20n $ 8 x 15 fins, R*C about 6 ps
Cw_x13 x13 VSS {cwire*cscale}
Cb14 o1 x14 {184f*cscale} $ band bit 4: 16 x 11.5 fF
Ns14 x14 b4 VSS VSS nmos_lvt nfin=240 l=20n $ 16 x 15 fins, R*C about 6 ps
Cw_x14 x14 VSS {cwire*cscale}
Cf2 o2 VSS {100f*cscale} $ fixed node load, sets band 0
Cb20 o2 x20 {11.5f*cscale} $ band bit 0: 1 x 11.5 fF
Ns20 x20 b0 VSS VSS nmos_lvt nfin=15 l=20n $ 1 x 15 fins, R*C about 6 ps
Cw_x20 x20 VSS {cwire*cscale}
Cb21 o2 x21 {23f*cscale} $ band bit 1: 2 x 11.5 fF
Ns21 x21 b1 VSS VSS nmos_lvt nfin=30 l=20n $ 2 x 15 fins, R*C about 6 ps
Cw_x21 x21 VSS {cwire*cscale}
Cb22 o2 x22 {46f*cscale} $ band bit 2: 4 x 11.5 fF
Ns22 x22 b2 VSS VSS nmos_lvt nfin=60 l=20n $ 4 x 15 fins, R*C about 6 ps
Cw_x22 x22 VSS {cwire*cscale}
Cb23 o2 x23 {92f*cscale} $ band bit 3: 8 x 11.5 fF
Ns23 x23 b3 VSS VSS nmos_lvt nfin=120 l=20n $ 8 x 15 fins, R*C about 6 ps
Cw_x23 x23 VSS {cwire*cscale}
Cb24 o2 x24 {184f*cscale} $ band bit 4: 16 x 11.5 fF
Ns24 x24 b4 VSS VSS nmos_lvt nfin=240 l=20n $ 16 x 15 fins, R*C about 6 ps
Cw_x24 x24 VSS {cwire*cscale}
Cf3 o3 VSS {100f*cscale} $ fixed node load, sets band 0
Cb30 o3 x30 {11.5f*cscale} $ band bit 0: 1 x 11.5 fF
Ns30 x30 b0 VSS VSS nmos_lvt nfin=15 l=20n $ 1 x 15 fins, R*C about 6 ps
Cw_x30 x30 VSS {cwire*cscale}
Cb31 o3 x31 {23f*cscale} $ band bit 1: 2 x 11.5 fF
Ns31 x31 b1 VSS VSS nmos_lvt nfin=30 l=20n $ 2 x 15 fins, R*C about 6 ps
Cw_x31 x31 VSS {cwire*cscale}
Cb32 o3 x32 {46f*cscale} $ band bit 2: 4 x 11.5 fF
Ns32 x32 b2 VSS VSS nmos_lvt nfin=60 l=20n $ 4 x 15 fins, R*C about 6 ps
Cw_x32 x32 VSS {cwire*cscale}
Cb33 o3 x33 {92f*cscale} $ band bit 3: 8 x 11.5 fF
Ns33 x33 b3 VSS VSS nmos_lvt nfin=120 l=20n $ 8 x 15 fins, R*C about 6 ps
Cw_x33 x33 VSS {cwire*cscale}
Cb34 o3 x34 {184f*cscale} $ band bit 4: 16 x 11.5 fF
Ns34 x34 b4 VSS VSS nmos_lvt nfin=240 l=20n $ 16 x 15 fins, R*C about 6 ps
Cw_x34 x34 VSS {cwire*cscale}
* vr: a little explicit capacitance against the ring's own current ripple. The ring's dynamic
* resistance dvr/dI is about 58 ohm (tune bench, tt); with this 50 fF and an estimated 100 fF of
* device capacitance on vr the time constant is near 10 ps (an estimate, not a simulated step), a
* small part of a 130 to 340 ps cycle, so the ring answers the pump's current pulses at once.
Cvr vr VSS {200f*cscale}
.ends idl_ring
