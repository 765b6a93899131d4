# Loop decks: the DAC started at code 0, and I0's gate filter carried the step for 100 ns

**Seen.** The settling runs at ss and ff did not settle in 96 cycles, and every run's ring sped up
long after its start: at ss (CI run of 8ac3925) the settling run's ring at its start code 480 ran
about 15 codes slow in its first cycle, 1 code fast by cycle 4, 3.6 codes fast by cycle 12 and
about 9 codes fast at cycle 95 (from e and its increments, the loop's equations with the designed
bp and g, which fit the first cycles of the type-I and settling runs to 0.05 ps a cycle); the
transistor run at tt sped up by 6 MHz over its ten cycles with the code falling
(doc/notes/agree-trans-start.md). The held-code run's estimates of the code's error grew cycle by
cycle (ss: 2.2 to 9.6 codes), and the settled code came 8 to 14 codes below the start code.

**Cause.** A by-hand run of the CI's ss settling deck (13 cycles, recording the bias's nodes)
showed all ten DAC bits at 0 V at time 0 and at the start code 12 to 20 ps later: the bridges
that carry the logic's outputs start from the digital nodes' states at time 0, before the integral
filter's first evaluation, so the operating point had the DAC at code 0. vr rose 7.3 mV when the
code arrived (0.4445 V at the operating point, 0.4518 V in the first cycle), and the step reached
I0's gate vb0 through the 1,200-fin source's gate-drain capacitance: vb0 went from 0.401638 V to
0.401716 V in the first cycle (+78 uV, about 15 codes of I0 at 1 mV for 200 codes) and then fell
by about 2 uV a cycle through its 100 kohm, 1 pF filter (132 ns at ss with rscale and cscale
1.15), speeding the ring up over the whole run. The slow drift is the bench's start, not the loop.

**Fix.** Each DAC driver's input is the start code's reset value until 30 ps, then blends into
its bridge's output by 50 ps (the bridge holds the same value from about 22 ps), so the operating
point has the DAC at the start code and vr and vb0 start where the running loop holds them
(bench/loop_decks.py, cosim_lines). By hand (ff open-loop deck, 6 ns): vr 0.41624 V and vb0
0.446466 V from 0 to 6 ns, unchanged to the digits shown. A first try, `.ic` on the bit nodes,
left the bridges to pull them back at 0+: the ss run passed, the tt settling run and the ff
open-loop run stopped at 60 and 44 ps with "timestep too small" (loop bench, commit 8cf7263).

In the transistor decks the ring, held still by `.ic v(xpll.o1)=0` in the operating point, also
pulled vr about 60 mV low (0.3686 V against 0.4288 V running, tt), which kicked vb0 by 0.74 mV
when the ring started (by hand, the CI's open-loop deck at tt with the DAC fixed: vb0 0.413268 V at
the operating point, 0.414012 V in the first cycle, then falling 23 uV a cycle). Those decks now
set vr to the running ring's value in the operating point (the tuning deck's vr at the fitted code
for the open-loop run, that run's vr moved to the start code for the closed one). With both fixes
the transistor ring at the fitted code ran 2.9 MHz slow at tt where it had run 48.7 MHz slow
(loop bench, commit 8cf7263 against the CI run of 8ac3925): the fit of the behavioural ring and
the preset were taken on a ring still speeding up.

**The start's numerics.** Setting the start made the settling decks' first 200 ps fragile at the
20 ps largest step: runs stopped with "timestep too small" between 44 and 184 ps with nothing
switching (the bit nodes and vr flat to 0.1 mV), each time in a different deck, and removing any
one of the TDC's `.ic` lines, or adding `rshunt`, moved the stop to another deck. The DAC's start
first took an `.ic` on the bit nodes (the bridges pulled them back at 0+), then a behavioural
source between bridge and driver (stopped near 160 ps), and now forces the bridges' digital
inputs to the start code until 40 ps; the gate's latches take their `.ic` on qb (high) alone, q
following in the solution. With these, four decks that had stopped (tt open-loop and type-I, ss
and ff type-I, by hand, 2.5 ns each) ran through at a 10 ps largest step in 29 to 50 s of CPU
(at 20 ps the tt open-loop deck still stopped at 57 ps), so the settling decks take 10 ps
(bench/loop_decks.py, MAX_STEP).
That was not enough: the tt open-loop deck of the next run (commit 46e2836) stopped at 69 ps at
10 ps as well, and ran to its end by hand with the `.tran`'s first step at 0.5 ps or 2 ps instead
of 1 ps. The runner (bench/loop_decks.py, run and run_blocks) now runs a deck again from its start
with the next first step (1, 0.5, 2 ps) when it stops with "timestep too small" inside its first
nanosecond, prints each such retry, and counts a run only when it reaches its end.
