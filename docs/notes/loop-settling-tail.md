# Loop bench: the settling run's slow tail

**Seen.** Settling runs from about +26 ps (e0 intended 40 ps) settled the proportional part in 8
to 10 cycles and then showed a tail of -8 to -14 ps that decayed over tens of cycles
(docs/runs/swaps.md, swaps 1 to 4): after 48 cycles the tail's mean was 8 to 12 ps, which a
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
