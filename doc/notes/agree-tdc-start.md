# Agree: the loop bench's runs start with the TDC's gate unresolved

**Seen.** The loop bench's comparison of the model with its two runs (the `agree` row), run by
hand on a finished loop run at tt (band 9, start code 365, Kc 1.942 MHz/uA, DAC step 241.8 nA,
kp 2, Ki 2^-1, tau 33.5 ps; settled at code 359, locked; 2026-12-21), gave 103.1% of the initial
error over the settling run's first 32 cycles and 64.1% over the transistor run's ten: the row's
limit is 20%. In both runs the TDC's bit was 0 at every cycle from the start: for the settling
run's first 13 cycles (e between +6.9 and +9.4 ps, where its density should be about 0.63), and
for all twelve cycles of the transistor run (e from +29.5 to -7.4 ps). The TDC's vint, set by
`.ic` to its comparator's reference (0.341 V), fell to 0.0006 V by the first reference edge (2 ns)
and came back to vcm only after about 60 ns. With the bit held at 0 the integral code walked down
from 365 to 357 while e stayed positive; the model, whose TDC starts as after a reset, moved its
code up and settled within about 15 cycles.

**Cause.** The one written in the note on the TDC's vint start: at the operating point ngspice
leaves the gate's two output latches (q1, q2) at their metastable point; one resolves high at
once and holds the DN sink on vint until the other channel's first edge. The loop's decks set
only vint by `.ic`, not q1 and q2, so both runs begin with this start-up transient, which is no
part of the loop's phase-step response and is not in the model.

**Fix.** In the loop bench's decks (bench/loop_decks.py, not in this branch's files): the gate's
latches cleared as after a reset, `.ic v(xtdc.xgate.q1)=0 v(xtdc.xgate.q2)=0` in the settling deck
and `v(xpll.xtdc.xgate.q1)=0 v(xpll.xtdc.xgate.q2)=0` in the transistor deck, beside vint's. The
comparison itself stays as it is: it compares the runs as they ran.

**Mended since (branch h-loop, 2026-12-21).** The decks set each gate latch through its other
side (`.ic` on q1b and q2b high; q low follows), and the transistor deck starts div low (the
divider's last cell's slave latch and div by `.ic`; div then rises at about 12 ps, a real rising
edge that the gate times). In the settling runs of commit 97d0f81 the first bits followed e: at tt
four ones in the first six cycles at e = 9 to 5 ps (1/2 + e/(2 tau) = 0.6 to 0.63). An `.ic` on q
alone, or on q and qb, stopped some runs within 200 ps (doc/notes/loop-dac-start.md).
