# TDC gate: pulses wider than the edge difference

**Seen.** First cut of `idl_tdc_gate` (static edge-triggered flops q1, q2; up = NOR3(q1b, q2, rst)).
In the whole TDC at tt (hand deck, pulse-fed div, e = -20 ps) up was 49.5 ps for an edge
difference of 31.4 ps and dn 90.9 ps for 71.1 ps: about 19 ps too wide (design review R1 asks for
1 ps).

**Cause.** A pulse starts from q1b falling (NOR3 pull-up) and ends from q2 rising, one latch stage
later. q1 and q2 also drove the reset gate and the comparator-clock gate (16 fins of gate), so the
stage that ends the pulse was slow.

**First fix, not enough.** The reset and the comparator clock were moved to q1b, q2b and the q
NOR's pull-up was doubled: the error fell to +8 to +9 ps. Making the NOR3's series PMOS a single fin
cancelled it with a kit-driven gate bench (+0.1 to +1.3 ps) but in the TDC, with mux-driven clocks,
a 21 ps edge difference gave a 15.7 ps pulse: the slow NOR3 no longer reached full swing on short
pulses (runt), so the width depended on itself.

**Fix.** The NOR3 keeps 3-fin PMOS (sharp edges) and the start edge goes through two inverters
(q1b to q1d; 2 and 1 fins), so both edges of a pulse pass the same number of stages from their
clocks. Gate bench (clocks through idl_mux2, loaded by idl_tdc_cp): up 20.23 ps for 20.00 and
40.99 ps for 40.21; dn 19.94 ps for 20.00 and 40.28 ps for 40.21. In the TDC (pulse-fed div,
e = -20 ps): up 20.4 ps for 21.3 ps, dn 62.2 ps for 61.2 ps.
