# Loop bench: a pinned code passed as locked

**Seen.** InuDriftLock: design review of the first loop, L3: with the integral code held at an end
of the DAC the loop is type I on the proportional path and settles at e = n*g/bp (about 2.1 ps a
code of shortfall at tt); the loop bench's `locked` looked only at slips and |e| < tau, so a ring a
few codes short of the DAC's range reported locked = 1 with a static error under 10 ps, while the
TDC's bit density sat away from 1/2 and nothing could follow drift. Codes were clamped silently
(`max(0, min(1023, ...))`) in the fit, the preset and the transistor run's start code.

**Cause.** The lock test took the loop's phase alone; the integral path's state was never judged.

**Fix.** `locked` now also needs the tail's codes inside [16, 1007] and the TDC's bit density
over the tail within 1/2 +- 1/16 (a first-order delta-sigma TDC in a settled type-II loop averages
1/2), and the tail settled (the note on the settling tail). Every code that the bench computes
(fitted code, preset, refined start code, settled code) goes through one check that stops the
bench with a message when it leaves 0 to 1023; no code is clamped anywhere. The bench prints the
tail's least and greatest code, their distance from the DAC's ends and the bit density.
