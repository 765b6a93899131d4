# Behavioural stand-ins: three failures on the way to the first closed loop

**Seen** (the all-behavioural settling run, by hand, tt):
1. ngspice stopped at 13 ps with "timestep too small" while the DAC's code settled: the stand-in
   DAC's current stepped with each bit (`v(d) > vdd/2`).
2. The phase integrator of the behavioural ring started at -1.8e20 V: its current source was not
   zero at the operating point, and only a 1 Tohm resistor held the node.
3. The TDC stand-in's bit never changed: its comparator clock was the mask pulse (100 ps wide)
   through an XSPICE buffer with a 300 ps delay, which swallows a pulse shorter than its delay.

**Fix.** (1) Each DAC bit switches through a smooth step (tanh over 20 mV). (2) The integrator's
input ramps in over the first 10 ps, so it starts at 0. (3) The comparator clock is the mask
pulse delayed by 80 ps. Also: XSPICE delays are at least 1 ps (ngspice's floor).
