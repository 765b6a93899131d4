* idl_mux2: 2:1 multiplexer, y = a when s = 0, y = b when s = 1. In the TDC three of them pick
* which clock enters tau and whether each channel is delayed or direct; three more form the
* select latch and its all-clocks-low window. An AOI22 and an inverter: the rising edge of y (the
* edge the TDC measures) comes from the AOI's pull-down, two identical stacks with the data device
* on top, so the a and b paths match by construction (skew from layout only).
* The data path is twice its first size, for the threshold mismatch law (doc/notes/tdc-gate-wire2.md).
.subckt idl_mux2 VDD VSS a b s y
* Select inverter: sb for the a branch.
Nnis sb s VSS VSS nmos_lvt nfin=1 l=20n $ select is slow-changing: minimum size
Npis sb s VDD VDD pmos_lvt nfin=1 l=20n $ minimum size
* AOI22: z = !((a & sb) | (b & s)). Data devices next to z for speed, select devices at the rail.
Nnda z a na VSS nmos_lvt nfin=4 l=20n $ data a, top of its stack
Nnsa na sb VSS VSS nmos_lvt nfin=4 l=20n $ select for a, bottom
Nndb z b nb VSS nmos_lvt nfin=4 l=20n $ data b, top of its stack: same as Nda
Nnsb nb s VSS VSS nmos_lvt nfin=4 l=20n $ select for b, bottom: same as Nsa
* Pull-up: (a' | sb') in series with (b' | s'), built twice with the order swapped (z-side pair
* of one copy is the rail-side pair of the other), so neither data input sees the other's inner
* node: without the swap the b path was 3.1 ps slower than the a path (tdc-mux-skew note).
Npda1 z a pa1 VDD pmos_lvt nfin=2 l=20n $ copy 1, a pair on the z side; 2 fins each copy, 4 in all
Npsa1 z sb pa1 VDD pmos_lvt nfin=2 l=20n $ copy 1
Npdb1 pa1 b VDD VDD pmos_lvt nfin=2 l=20n $ copy 1, b pair at the rail
Npsb1 pa1 s VDD VDD pmos_lvt nfin=2 l=20n $ copy 1
Npdb2 z b pa2 VDD pmos_lvt nfin=2 l=20n $ copy 2, b pair on the z side
Npsb2 z s pa2 VDD pmos_lvt nfin=2 l=20n $ copy 2
Npda2 pa2 a VDD VDD pmos_lvt nfin=2 l=20n $ copy 2, a pair at the rail
Npsa2 pa2 sb VDD VDD pmos_lvt nfin=2 l=20n $ copy 2
* Output inverter: drives up to two mux/gate inputs and the wire (about 2 fF).
Nnyo y z VSS VSS nmos_lvt nfin=4 l=20n $ drives about 2 fF
Npyo y z VDD VDD pmos_lvt nfin=4 l=20n $ matches Nyo
Cw_sb sb VSS {cwire*cscale*wires}
Cw_z z VSS {cwire*cscale*wires}
Cw_na na VSS {cwire*cscale*wires}
Cw_nb nb VSS {cwire*cscale*wires}
Cw_pa1 pa1 VSS {cwire*cscale*wires}
Cw_pa2 pa2 VSS {cwire*cscale*wires}
.ends idl_mux2
