# The settling runs at ss and ff do not settle in 96 cycles

**Failure.** In the CI run of d53faf9 (2026-12-21, loop bench, settling runs with the behavioural
ring and divider) the tails at ss and ff were still moving after the bench's 96 cycles (ss: -3.8 ps,
drift +1.8 ps; ff: -5.6 ps, drift +6.2 ps), so neither corner locked; tt settled after 64 cycles.

**Cause, read from the runs' settle.csv (e, code and bit a cycle).** The start code misses the code
the closed loop settles to, in the same direction at every corner:

| corner | preset | held-code shift | start | settled code (tail) | miss |
|---|---|---|---|---|---|
| tt | 363 | +1.7 | 365 | 359 | -6 |
| ss | 487 | -6.9 | 480 | 472 | -8 |
| ff | 614 | -6.1 | 608 | 594 | -14 |

With the code that far off, the proportional path alone carries e to its type-I balance: at ff e
went from +18.8 ps to -36.8 ps in 42 cycles while the code moved 5 codes, past tau (28 ps), where
the TDC saturates (bits 0 from cycle 12 to 90). The integral path then slews at Ki a cycle (2^-2 at
ff: 14 codes take over 56 cycles), so 96 cycles do not reach a settled tail. The held-code run that
refines the preset (7 cycles, pen high, the code held) reads the code's error from an e that is
still moving at its end (ff: 3.4, 6.8, 4.7, 1.9, -0.9, -3.6, -6.1 ps), so its estimate is short;
and for the first 60 ns the TDC's gate latches start unresolved and hold the bit at 0
(`loop-tdc-latch-ic`, doc/notes/agree-tdc-start.md), which pulls the code down early at tt.

**Fix (not made yet; signoff/pending `inudriftlock:spec:lock`).** Set the TDC gate's latches in the
decks' initial conditions; read the held-code run to its balance (or from two held codes, a secant)
instead of from seven cycles; and judge whether the integral path's acquisition needs the logic's
gear (a larger Ki for a set count of cycles, as after a hop) rather than more cycles of settling run,
which the CI budget (review L7) can't carry.

**Cause found since (branch h-loop, 2026-12-21).** The miss and the slow tails were the decks'
start, not the loop: the operating point had the DAC at code 0 (the logic's bridges start from
the digital nodes' states before the block's first evaluation) and, in the transistor decks, the
ring held still pulling vr low; the step in vr when the code arrived (or the ring started) reached
I0's gate vb0 through its 1,200-fin source's gate-drain capacitance and relaxed through the 100
kohm gate filter for hundreds of ns, so every ring sped up through the whole run: the held-code
run's estimates grew cycle by cycle and the settled code kept moving (doc/notes/loop-dac-start.md).
With the start mended the type-I run's estimates agree cycle to cycle within 0.15 codes, and the ss
settling run started at the code it settled to (398) and settled in its first block of 32 cycles
(loop bench, commit 8cf7263, doc/runs/loop-ss.md). No gear in the integral path was needed (the
logic's filter doubles Ki only for 256 cycles after a band hop, and hops are off in the decks).
