# Offset bench: metastable latches at the operating point

**Seen.** (1) Each case's operating point took about 1,550 Newton iterations (dynamic gmin
stepping failed, true gmin stepping failed, source stepping passed): 7 to 10 s of CPU a case, about
5 minutes of the bench's 30-odd cases. (2) The transient then stopped at 30 to 50 ps with "timestep
too small ... trouble with node refr" (nothing switches there: ref's first edge is at 1 ns), at a
10 ps largest step and even at 5 ps in one of the 30 seeds (s28 at tt), with ngspice's exit code 0.

**Cause.** With the clocks low, the gate's edge-triggered flops (cross-coupled NOR pairs whose
reset rst = q1 & q2 feeds back) and the comparator (evaluating between cycles, its inputs vint and
vcm equal when vint starts at vcm) each have a balanced DC solution besides their rest state. The
stepping landed on it: the printed operating point had q1, q2, m1, m2 and rst at 0.29 to 0.45 V
and bit at 0.35 V. In the first time steps those latches regenerate, and at a 10 ps step ngspice
could not follow. A first fix forced only bit = 0 and bitb = VDD: in s28 the comparator's
internal nodes had settled the other way (o1 low, which makes bit 1), the two forced nodes fought
the latch, and the case stopped at 30 ps again.

**Fix.** (a) `.ic` on a consistent rest state: the gate's flops cleared and armed (q1 = q2 = 0,
q1b = q2b = VDD, m1 = m2 = VDD, m1b = m2b = 0, rst = 0) and the comparator with o1 = VDD, o2 = 0,
a1 = 0, a2 = VDD, bit = 0, bitb = VDD (bench/offset.sp). (b) A first, short ngspice run finds the
nominal operating point once; all its node voltages become `.nodeset` guesses of the main run, where
each case's operating point then takes about 50 iterations (0.4 s, measured on the nominal case).
