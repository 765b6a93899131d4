# idl_ring: band switches too weak, the slow corner ran faster than typical

**Seen.** First sizing of the ring (inverters 600/900 fins at l=40n, no fixed load, 8.4 fF band
unit with an NMOS switch of 4 fins per unit, ideal 1.9 to 2.1 mA into vr, 5 fF on o3). Run by hand
in ngspice at tt 25 C, ss 105 C (cscale 1.15) and ff 0 C (cscale 0.85), band 0 at 2.1 mA and band 31
at 1.9 mA:

| corner | band 0 | band 31 |
|---|---|---|
| tt 25 C | 14.09 GHz, vr 0.403 V | 4.61 GHz, vr 0.394 V |
| ss 105 C | 14.27 GHz | 5.15 GHz |
| ff 0 C | 13.71 GHz | 4.99 GHz |

The slow corner ran faster than typical at band 31, and band 0 was far above the 6.3 GHz target.
The bottom plate of bit 4 (switch on) swung about +-0.09 V against the node's 0.39 V swing at tt.

**Cause.** The switch's on-resistance (about 8 kohm a fin at Vgs = 0.7 V, Vds near 0) was comparable
with the capacitor's reactance (R*C near 25 ps against a 220 ps period), so the bank capacitance
was only partly seen, and less so where the switch is weaker (ss, 105 C). Band 0 had only the
inverters' own capacitance (about 125 fF of effective load).

**Fix.** 12 fins a 9 fF unit (R*C about 6 ps), a fixed 115 fF on each node, and inverters
420/630 fins (vr about 0.44 V at 2 mA at tt, 0.47 V at ss): band 0 at 2.1 mA 7.53 / 6.73 / 8.37 GHz
and band 31 at 1.9 mA 3.01 / 2.61 / 3.54 GHz at tt / ss 105 C / ff 0 C (ideal current source,
run by hand). The ss corner now sits below typical at every band, as it should.
