# Model: edges read between time points

**Seen.** The first behavioural loop run (model/idl_loop.cir, tt laws at 0 C, N = 20, band 10,
kp 2, Ki = 2^-1, two phase steps of 19.1 ps; run by hand, 2026-12-20) gave a bandwidth of 3.5 MHz
and 4.9 dB of peaking where the loop's equations give 7.75 MHz and 0.92 dB, and a step response
still 8% off its final value at the end of its window. The reference's own edges, read from v(ref)
at vdd/2, moved by -3.7 to +5.4 ps from cycle to cycle while the reference source had no
modulation at all; e moved as much.

**Cause.** The tool notes' time-step entry, on a behavioural deck: with the default `chgtol`
(1e-14 C) against about 1.4 fC on a 2 fF node at 0.7 V, truncation error never limits the step,
so the 20 ps largest step spans the 5 ps tanh edges of ref and div. Both the bench's reading
(linear interpolation between time points) and the XSPICE bridges (an event at the first time
point past vdd/2) were off by up to a step, and the PFD's and TDC's pulse widths with them: a
noise of several ps a cycle at the loop's input.

**Fix.** Set `chgtol` at node scale in the loop deck, so that the step shrinks at each edge by
itself. With `.options method=trap chgtol=1e-18` the same run read ref's edges constant within
0.01 ps and e within about 0.3 ps of its mean in lock; bandwidth 7.54 MHz, peaking 1.01 dB
(equations 7.75 MHz, 0.92 dB), the step settled to 0.13% (800 cycles). The deck uses
`chgtol=1e-17`: with it and the bench's shorter windows (640 cycles) the same channel gave 7.21 MHz
and 0.95 dB, one step lower on the bandwidth grid of the time (the note on that grid), at about
310 time points and 16 s of CPU a run.
