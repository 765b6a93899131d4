# StrongARM: a 5 mV input repeated the previous decision

**Seen.** First cut of `idl_strongarm` with the NAND SR latch driven straight from the
comparator's output nodes. Hand deck at tt: inputs 0.35 V +- 5 mV, the sign reversed between two
clock edges; the second evaluation gave the same output as the first (q stayed high with
inp < inn).

**Cause.** Each output node loaded one NAND input whose inner stack node depended on the latch's
state (one stack conducting to ground, the other floating), so the two sides carried different
capacitance, and the imbalance followed the last decision: a memory larger than 5 mV.

**Fix.** Each output node drives one equal inverter (a load independent of the latch state) and a
NOR SR latch follows. Same deck: 5 mV decided in 44 ps (q falling) and 55 ps (q rising) from the
clock's 50% point; 1 mV in 50 and 61 ps (target: 5 mV within 100 ps).
