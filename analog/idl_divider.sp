* idl_divider: the feedback divider, a chain of four 2/3 cells (the first in TSPC).
* N = 16 + 8 p3 + 4 p2 + 2 p1 + p0 (16 to 24 used). ck is the buffer's divider tap; div is the
* last cell's output, the divided clock that the PFD and the TDC take: it rises once per N input
* cycles and is high for 8 input cycles at every N, as every swallowed cycle falls in its low phase
* (measured from idl_buf's odiv at every N = 16 to 24 at ss, ff and tt: 8.00 to 8.02 input
* periods, so duty 50% at N = 16 down to 33% at N = 24; InuDriftLock: divider channels run).
* Parent: instances of the leaves idl_div23_tspc and idl_div23 and the local wire loads only.
.subckt idl_divider VDD VSS ck p0 p1 p2 p3 div
* cell 0: input clock up to 7 GHz, TSPC; its modout feeds nothing (the first cell of the chain)
X0 VDD VSS ck p0 mod1 mod0 o0 idl_div23_tspc
* cells 1 to 3: static CMOS, input clocks up to 3.5, 1.75 and 0.9 GHz
X1 VDD VSS o0 p1 mod2 mod1 o1 idl_div23
X2 VDD VSS o1 p2 mod3 mod2 o2 idl_div23
* the last cell's modin is tied high: it asks to swallow once in every one of its output cycles
X3 VDD VSS o2 p3 VDD mod3 div idl_div23
* local wire loads
Cw_o0 o0 VSS {cwire*cscale*wires}
Cw_o1 o1 VSS {cwire*cscale*wires}
Cw_o2 o2 VSS {cwire*cscale*wires}
Cw_mod0 mod0 VSS {cwire*cscale*wires}
Cw_mod1 mod1 VSS {cwire*cscale*wires}
Cw_mod2 mod2 VSS {cwire*cscale*wires}
Cw_mod3 mod3 VSS {cwire*cscale*wires}
.ends idl_divider
