* idl_div23_tspc: the divider's first 2/3 dual-modulus cell, in true single-phase clock logic.
* Function (Vaucher-style 2/3 cell, two flip-flops on ck's rising edge):
*   q+ = not(q or (p and m))   o = q      divides by 2; by 3 when p and m
*   m+ = modin and q           modout = m  m is high one ck period per output cycle when modin is
* high, and the swallow (hold q low one extra period) happens in that cycle when p = 1.
* Each flip-flop is a 9-transistor TSPC flip-flop with the logic merged into its first stage.
* Both third stages are written so their output node is the true state (zq = q, zm = m): q and m
* are never 1 on two edges running, so the known TSPC glitch (a held 1 pulled down while the
* precharged second-stage node falls after ck rises) never occurs. In every clocked stack the clock
* device sits next to the output: in the third stages so the held node shares no charge while ck
* is low, in the first stages so that a data input which changes just after ck rises (m and q are
* this cell's own outputs) cannot connect the stack's precharged inner nodes to xq or xm while ck
* is high (see the note on the divider's odd ratios). Weak keepers make the state nodes static
* (semi-static TSPC).
.subckt idl_div23_tspc VDD VSS ck p modin modout o
*
* ---- flip-flop Q: stage 1, xq = not(q or (p and m)) while ck is low (AOI21 with clocked PMOS)
Npq2 xq1 zq VDD VDD pmos_lvt nfin=3 l=20n $ q input, on VDD: a 3-PMOS stack, wider to settle in half a 7 GHz cycle
Npq3 xq2 zm xq1 VDD pmos_lvt nfin=3 l=20n $ m input, parallel with p
Npq4 xq2 p xq1 VDD pmos_lvt nfin=3 l=20n $ p input, parallel with m
Npq1 xq ck xq2 VDD pmos_lvt nfin=3 l=20n $ clock device next to xq: while ck is high no stack node shares charge onto xq
Nnq1 xq zq VSS VSS nmos_lvt nfin=2 l=20n $ q pulls xq low: the toggle path
Nnq2 xq zm xq3 VSS nmos_lvt nfin=2 l=20n $ m and p in series: the swallow path
Nnq3 xq3 p VSS VSS nmos_lvt nfin=2 l=20n $ p, static
* stage 2: yq precharged high while ck is low, evaluates not(xq) when ck rises
Npq5 yq ck VDD VDD pmos_lvt nfin=2 l=20n $ precharge: half a period to do it
Nnq4 yq xq yq1 VSS nmos_lvt nfin=3 l=20n $ data device next to yq: no charge sharing onto yq when ck rises
Nnq5 yq1 ck VSS VSS nmos_lvt nfin=3 l=20n $ evaluates within ~10 ps of ck's edge
* stage 3: zq = not(yq) while ck is high, held while ck is low (zq = q)
Npq6 zq yq VDD VDD pmos_lvt nfin=3 l=20n $ drives zq and its fan-out (~1 fF)
Nnq6 zq ck zq1 VSS nmos_lvt nfin=3 l=20n $ clock device next to zq: zq isolated while ck is low
Nnq7 zq1 yq VSS VSS nmos_lvt nfin=3 l=20n $ data device
*
* ---- flip-flop M: stage 1, xm = not(modinb or qb) = modin and q while ck is low (NOR2, clocked)
Npm2 xm1 modinb VDD VDD pmos_lvt nfin=2 l=20n $ series NOR pull-up, on VDD
Npm3 xm2 qb xm1 VDD pmos_lvt nfin=2 l=20n $ series NOR pull-up
Npm1 xm ck xm2 VDD pmos_lvt nfin=2 l=20n $ clock device next to xm (as in flip-flop Q); m has a full cycle of slack
Nnm1 xm modinb VSS VSS nmos_lvt nfin=1 l=20n $ NOR pull-down, light
Nnm2 xm qb VSS VSS nmos_lvt nfin=1 l=20n $ NOR pull-down, light
* stage 2
Npm4 ym ck VDD VDD pmos_lvt nfin=1 l=20n $ precharge
Nnm3 ym xm ym1 VSS nmos_lvt nfin=2 l=20n $ data device next to ym
Nnm4 ym1 ck VSS VSS nmos_lvt nfin=2 l=20n $ clocked foot
* stage 3: zm = m
Npm5 zm ym VDD VDD pmos_lvt nfin=2 l=20n $ drives zm (two gates in flip-flop Q and the modout buffer)
Nnm5 zm ck zm1 VSS nmos_lvt nfin=2 l=20n $ clock device next to zm
Nnm6 zm1 ym VSS VSS nmos_lvt nfin=2 l=20n $ data device
*
* ---- inverters: qb for flip-flop M, o to the next cell's clock, modin's complement, modout
Npi1 qb zq VDD VDD pmos_lvt nfin=2 l=20n $ qb: feeds flip-flop M and the o driver
Nni1 qb zq VSS VSS nmos_lvt nfin=2 l=20n $ equal fins for equal edges
Npi2 o qb VDD VDD pmos_lvt nfin=4 l=20n $ o drives the next static cell's clock (~1.5 fF)
Nni2 o qb VSS VSS nmos_lvt nfin=4 l=20n $ equal fins: o's rising edge clocks the next cell
Npi3 modinb modin VDD VDD pmos_lvt nfin=1 l=20n $ modin moves once a cycle: minimum size
Nni3 modinb modin VSS VSS nmos_lvt nfin=1 l=20n $ minimum size
Npi4 mb zm VDD VDD pmos_lvt nfin=1 l=20n $ modout buffer, minimum load on zm
Nni4 mb zm VSS VSS nmos_lvt nfin=1 l=20n $ minimum size
Npi5 modout mb VDD VDD pmos_lvt nfin=1 l=20n $ modout buffer (unused by the first cell's parent)
Nni5 modout mb VSS VSS nmos_lvt nfin=1 l=20n $ minimum size
*
* ---- weak keepers on the two state nodes: while ck is low zq and zm are otherwise held only by
* their capacitance, which left the operating point undefined (it did not converge, see the note
* on the divider's operating point); a long, one-fin inverter from qb and mb holds them and loses
* to the 3-fin and 2-fin third stages within a few ps.
Npk1 zq qb VDD VDD pmos_lvt nfin=1 l=40n $ keeper: twice the minimum length keeps it weak
Nnk1 zq qb VSS VSS nmos_lvt nfin=1 l=40n $ keeper
Npk2 zm mb VDD VDD pmos_lvt nfin=1 l=40n $ keeper
Nnk2 zm mb VSS VSS nmos_lvt nfin=1 l=40n $ keeper
*
* ---- local wire loads
Cw_xq1 xq1 VSS {cwire*cscale*wires}
Cw_xq2 xq2 VSS {cwire*cscale*wires}
Cw_xq3 xq3 VSS {cwire*cscale*wires}
Cw_xq xq VSS {cwire*cscale*wires}
Cw_yq yq VSS {cwire*cscale*wires}
Cw_yq1 yq1 VSS {cwire*cscale*wires}
Cw_zq zq VSS {cwire*cscale*wires}
Cw_zq1 zq1 VSS {cwire*cscale*wires}
Cw_xm1 xm1 VSS {cwire*cscale*wires}
Cw_xm2 xm2 VSS {cwire*cscale*wires}
Cw_xm xm VSS {cwire*cscale*wires}
Cw_ym ym VSS {cwire*cscale*wires}
Cw_ym1 ym1 VSS {cwire*cscale*wires}
Cw_zm zm VSS {cwire*cscale*wires}
Cw_zm1 zm1 VSS {cwire*cscale*wires}
Cw_qb qb VSS {cwire*cscale*wires}
Cw_modinb modinb VSS {cwire*cscale*wires}
Cw_mb mb VSS {cwire*cscale*wires}
.ends idl_div23_tspc
