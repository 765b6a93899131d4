# Tuning bench: clk_out's duty at a run's first point is read before the buffer has settled

**Seen.** Cutting the tuning bench's CPU (design review of the first loop, L7), the largest duty
of the sweep, clk_duty_max_pct (band 0, code 1023), moved by 1.4 points with the length of a run's
warm-up alone. Read cycle by cycle in the CI run of 8ac3925 (its run of bands 0 to 7 at code 1023,
band 0 first), clk_out's duty starts near 80% and falls with a time constant of about 1.5 ns:
at ss, 0 C 65% at 1 ns, 55% at 2.8 ns, 52.3% at 4.6 ns, 51.3% at 6.2 ns (the later cycles already
at bands 1 and 2); tt, 0 C and ff, 105 C the same. The CI run's 54.77% at ss, 0 C (55.10% at
105 C) was read in that fall, at about 3 ns. At every later point of a run the duty had settled
(within 0.1 point of a 2.5 ps run at a 4 ps step, bands 8 to 15, ss, 0 C).

**Cause.** idl_buf's first stage is AC-coupled (Cc = 2 fF) and self-biased by Rf = 1 Mohm. In the
operating point the ring is held with o3 at 0 V, so Cc holds 0 V less the stage's threshold; once
the ring runs, o3's mean is about 0.2 V, and Cc's charge moves there through Rf (about 2.5 ns
with the gate). Until then the slicing level sits off the waveform's middle. The bench's runs all
start from such an operating point, and the first point's count begins 2 to 3 ns in.

**Tried.** Holding the buffer's coupled node at its running level in the operating point (`.ic
v(xbuf.a)`, from the first run's Cc voltage): the duty settled within three cycles (50.9% at band
0, code 0, ss, 0 C), but the operating point then failed at ss, 105 C in two of four runs (gmin
and source stepping both failed), where without it source stepping converged. Holding o3 at the
level that gives Cc its running charge instead: the operating points converged, but the duty still
fell from 53.7% over 2 ns and band 0's f read 0.2 to 0.35% high (the ring's start from mid-level
moves vr). Neither is in the bench.

**Fix.** Each of the sweep's runs waits 4.5 ns (three of the buffer's time constants) before its
first point, and the ring's period has settled to 0.02% by then too (band 0, ss, 0 C: 0.8% short in
the first cycle, 0.07% at 2 ns, 0.02% at 3 to 4 ns, 0.01% at 5 ns). The duty at a run's first
point (bands 0 and 8 at each code) still reads up to about 1.5 points above its settled value, and
0.5 point at 6 ns, which the budget of 300 s a point does not hold (6 ns cost about 15 s more at
ss). clk_duty_max_pct (band 0, code 1023) falls from the CI run's 54.8 / 55.1% to about 51 to 52%
at ss; the run records (doc/runs/tune-cost.md) give it at every corner.
