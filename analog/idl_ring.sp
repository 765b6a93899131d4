* idl_ring: three-stage CMOS inverter ring supplied from vr (swing VSS to vr), with a 5-bit binary
* switched-capacitor band bank on each stage node. b_i = 1 switches capacitor i (weight 2^i) onto the
* node: larger band code, slower ring. The ring is fed by current (bias I0 + DAC + pump) into vr, so vr
* settles where the inverters carry that current and f is about I / (3 C vr): the band bank sets f by C.
* Range (InuDriftLock: design review of the first loop, L8): the plan's 3.8 to 6.3 GHz at every corner
* and both ends of temperature, band 31 at code 0 slowest at ff 105 C and band 0 at code 1023 fastest
* at ss 0 C. Figures: doc/runs/tune-*.md (tuning bench, schematic); the first sizing and why it
* changed: doc/notes/ring-band-switch.md, doc/notes/ring-range-corners.md.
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
* Fixed load: 100 fF with the inverters' own ~125 fF sets band 0 (was 115 fF: band 0 at code 1023
* reached only 6.10 GHz at ss 0 C; 100 fF gives it about 6% more).
* Band capacitors: unit 11.5 fF (x 31 = 356 fF; was 9 fF, band 31 at code 0 ran at 4.06 GHz at ff
* 105 C) takes the node from ~225 fF to ~580 fF. The largest step, band 0 to 1, is about 6% of f, so
* the DAC's span was widened with it (idl_dac) to keep adjacent bands overlapping by 25% or more.
* Switches: NMOS at the capacitor's bottom plate, gate at full VDD from the band code; 15 fins (lvt,
* l=20n, about 560 ohm) per 11.5 fF unit keep R*C near 6 ps, so an on capacitor loads the node fully,
* while the off switch adds only its small drain capacitance in series with the capacitor.
Cf1 o1 VSS {100f*cscale} $ fixed node load, sets band 0
Cb10 o1 x10 {11.5f*cscale} $ band bit 0: 1 x 11.5 fF
Ns10 x10 b0 VSS VSS nmos_lvt nfin=15 l=20n $ 1 x 15 fins, R*C about 6 ps
Cw_x10 x10 VSS {cwire*cscale*wires}
Cb11 o1 x11 {23f*cscale} $ band bit 1: 2 x 11.5 fF
Ns11 x11 b1 VSS VSS nmos_lvt nfin=30 l=20n $ 2 x 15 fins, R*C about 6 ps
Cw_x11 x11 VSS {cwire*cscale*wires}
Cb12 o1 x12 {46f*cscale} $ band bit 2: 4 x 11.5 fF
Ns12 x12 b2 VSS VSS nmos_lvt nfin=60 l=20n $ 4 x 15 fins, R*C about 6 ps
Cw_x12 x12 VSS {cwire*cscale*wires}
Cb13 o1 x13 {92f*cscale} $ band bit 3: 8 x 11.5 fF
Ns13 x13 b3 VSS VSS nmos_lvt nfin=120 l=20n $ 8 x 15 fins, R*C about 6 ps
Cw_x13 x13 VSS {cwire*cscale*wires}
Cb14 o1 x14 {184f*cscale} $ band bit 4: 16 x 11.5 fF
Ns14 x14 b4 VSS VSS nmos_lvt nfin=240 l=20n $ 16 x 15 fins, R*C about 6 ps
Cw_x14 x14 VSS {cwire*cscale*wires}
Cf2 o2 VSS {100f*cscale} $ fixed node load, sets band 0
Cb20 o2 x20 {11.5f*cscale} $ band bit 0: 1 x 11.5 fF
Ns20 x20 b0 VSS VSS nmos_lvt nfin=15 l=20n $ 1 x 15 fins, R*C about 6 ps
Cw_x20 x20 VSS {cwire*cscale*wires}
Cb21 o2 x21 {23f*cscale} $ band bit 1: 2 x 11.5 fF
Ns21 x21 b1 VSS VSS nmos_lvt nfin=30 l=20n $ 2 x 15 fins, R*C about 6 ps
Cw_x21 x21 VSS {cwire*cscale*wires}
Cb22 o2 x22 {46f*cscale} $ band bit 2: 4 x 11.5 fF
Ns22 x22 b2 VSS VSS nmos_lvt nfin=60 l=20n $ 4 x 15 fins, R*C about 6 ps
Cw_x22 x22 VSS {cwire*cscale*wires}
Cb23 o2 x23 {92f*cscale} $ band bit 3: 8 x 11.5 fF
Ns23 x23 b3 VSS VSS nmos_lvt nfin=120 l=20n $ 8 x 15 fins, R*C about 6 ps
Cw_x23 x23 VSS {cwire*cscale*wires}
Cb24 o2 x24 {184f*cscale} $ band bit 4: 16 x 11.5 fF
Ns24 x24 b4 VSS VSS nmos_lvt nfin=240 l=20n $ 16 x 15 fins, R*C about 6 ps
Cw_x24 x24 VSS {cwire*cscale*wires}
Cf3 o3 VSS {100f*cscale} $ fixed node load, sets band 0
Cb30 o3 x30 {11.5f*cscale} $ band bit 0: 1 x 11.5 fF
Ns30 x30 b0 VSS VSS nmos_lvt nfin=15 l=20n $ 1 x 15 fins, R*C about 6 ps
Cw_x30 x30 VSS {cwire*cscale*wires}
Cb31 o3 x31 {23f*cscale} $ band bit 1: 2 x 11.5 fF
Ns31 x31 b1 VSS VSS nmos_lvt nfin=30 l=20n $ 2 x 15 fins, R*C about 6 ps
Cw_x31 x31 VSS {cwire*cscale*wires}
Cb32 o3 x32 {46f*cscale} $ band bit 2: 4 x 11.5 fF
Ns32 x32 b2 VSS VSS nmos_lvt nfin=60 l=20n $ 4 x 15 fins, R*C about 6 ps
Cw_x32 x32 VSS {cwire*cscale*wires}
Cb33 o3 x33 {92f*cscale} $ band bit 3: 8 x 11.5 fF
Ns33 x33 b3 VSS VSS nmos_lvt nfin=120 l=20n $ 8 x 15 fins, R*C about 6 ps
Cw_x33 x33 VSS {cwire*cscale*wires}
Cb34 o3 x34 {184f*cscale} $ band bit 4: 16 x 11.5 fF
Ns34 x34 b4 VSS VSS nmos_lvt nfin=240 l=20n $ 16 x 15 fins, R*C about 6 ps
Cw_x34 x34 VSS {cwire*cscale*wires}
* vr: a little explicit capacitance against the ring's own current ripple. The ring's dynamic
* resistance dvr/dI is about 58 ohm (tune bench, tt); with this 200 fF and an estimated 100 fF of
* device capacitance on vr the time constant is near 17 ps (an estimate, not a simulated step), a
* small part of a 130 to 340 ps cycle, so the ring answers the pump's current pulses at once.
Cvr vr VSS {200f*cscale}
.ends idl_ring
