# Model: the time step of the deck with the whole logic

**Seen.** A cold start is about 157,000 reference cycles of band search before the loop starts.
With the model bench's 20 ps largest step the deck with idl_ctrl in d_cosim took about 4 ms of CPU
a cycle in the search: 10 to 11 minutes for the search alone (tt, N = 20, by hand). A largest step
of 500 ps changed nothing (120 time points a cycle either way), nor did edges ten times softer on
ref and div, nor gating the TDC's clocks.

**Cause.** The 2 fF on ref and on div is what makes the step shrink at their edges (chgtol at
node scale, doc/notes/model-edge-timing.md); with XSPICE's truncation tolerance of 1 each edge took
20 to 30 steps of 3 to 8 ps whatever its slope.

**Fix.** Both capacitors hang on switches that close while pen is high. In the search the step
then sits at the largest step, 250 ps (a quarter of div's shortest high time, 8 cycles of an
8.4 GHz ring), about 16 time points a cycle: 0.55 ms a cycle. While pen is high a 5 mV, 2 GHz swing
on a 1 fF dummy node holds the step near the model bench's 20 ps; on the model bench's phase-step
deck it gave 127,000 time points against 162,000 with a 20 ps largest step, and e within 0.6 ps
cycle by cycle. A first swing of 50 mV at 10 GHz cut the step three times further than that and
cost 21 ms a cycle in the loop.
