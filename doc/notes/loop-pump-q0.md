# Loop bench: the pump's charge at e = 0 (Q0) does not show in the loop

**Seen.** InuDriftLock: design review of the first loop, L5, asks for the pump's charge per cycle
at e = 0 (Q0) with I0 on the measured node, and a preset moved by Q0/(T*Ilsb). bench/pump_fit.py
(`pump_charge`: idl_bias and idl_pump into one node held at the ring's vr, the PFD fed through
200 ohm and two kit inverters, 4 cycles at e = +-4 ps against the same deck with the PFD held in
reset) gave Q0 = +27.50 fC a cycle at tt (+35.6 codes) and -3.88 fC at ff (-4.4 codes)
(signoff sim, loop bench, 2026-12-20). The type-I run that follows (settling deck, pen high, the
code held at the preset that includes Q0) found the code 34.3 codes low at tt (e rising 10.7 ps
in the first cycle from -0.15 ps: the ring about 13 MHz slow, as if Q0 were 0) and 12.0 codes
high at ff, where Q0 moved it 4.4 codes.

**Cause.** Not found. The pump's deck holds its node with an ideal source and starts the pulses
1 ns in, so the kick of each pulse on vbp (100 kohm and 1 pF, about 100 ns) has four cycles to
build, where the loop's deck has run its operating point with the PFD already in reset; and the
loop's held run takes the code's error from the loop's equations with bp from the slope at +-4 ps
(the pump's charge is not linear beyond that, the note on the pump's slope), so its per-cycle
estimates move with e (tt: -31.6 to -37.6 codes as e grew to 43 ps). Which one is off is open
(signoff/pending, `loop-preset-miss`).

**Fix (in the bench).** The preset includes Q0 as L5 asks, and the type-I run refines it in the
loop's own deck; the settling run starts from the refined code, and its settled code shows
which was right. The type-I run starts at e = 0, where the first cycles' estimates do not lean on
the pump's slope.
