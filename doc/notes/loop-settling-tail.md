# Loop bench: the settling run's slow tail

**Seen.** Settling runs from about +26 ps (e0 intended 40 ps) settled the proportional part in 8
to 10 cycles and then showed a tail of -8 to -14 ps that decayed over tens of cycles
(doc/runs/swaps.md, swaps 1 to 4): after 48 cycles the tail's mean was 8 to 12 ps, which a
static-error figure taken there would carry.

**Cause.** A type-II loop's answer to a phase step: while e > 0 the TDC's bits are mostly ones and
the integral code climbs a few codes; the proportional path then holds e below zero until the
integral path has taken them back, with the slow pole near bi/bp (about 30 cycles at bp 0.16,
Ki 1/2; much longer when the pump's gain was three times its paper value, loop-pump-slope.md).
The transistor deck costs about 23 s a reference cycle, so a run long enough for several time
constants (over 100 cycles) does not fit a CI run at three corners.

**Fix.** The settling run starts from a smaller stated error, +10 ps, with the TDC's integrator
at its comparator's reference, and runs 64 cycles; the static error is the mean of the last 16, and
the bench prints `tail_drift_ps` (the change of e across them) beside it, so a run that has not
settled shows it. Running longer is a make target's work, not CI's (open in signoff/pending).

**Second loop (review of the first loop, L4).** A tail that still moves no longer gives the static
error: the settling run goes on in blocks of 16 cycles (32 cycles first, at most 96) until the
last 16 cycles' drift (mean of the last four less the first four) is at most 1 ps and the TDC's
bit density over them is within 1/2 +- 1/16 (the integral path at rest); unsettled at 96 cycles,
the bench prints `settled = 0`, `static_error_unsettled_ps` in place of `static_error_ps`, and
`locked = 0`. The density was added after the ff run of 2026-12-20 passed the drift test at the
turn of its tail (drift -0.82 ps, mean -9.67 ps, density 5/16: the code still walking). The run
continues inside one ngspice process in pipe mode (`stop when time > ...`, `resume`), so no cycle
is simulated twice.

The tail is still slow: at tt (2026-12-20/21) the settling run started 11 codes from the code it
settled to (382 against 371: the preset's miss, doc/notes/loop-pump-q0.md), fell to -13.9 ps at
cycle 28 and settled only at 96 cycles (drift 0.97 ps), 1,964 s of CPU for the settling run alone.
A start within a code or two of the settled code is what the cost budget needs.
