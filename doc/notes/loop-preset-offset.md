# Loop bench: the fitted preset code missed the ring's frequency in the loop's deck

**Seen.** Settling runs started at the code that the tuning bench's simulations put at 5.000 GHz
(band 10, code 368, tt) ran from +26 ps to -119 ps in 24 cycles while the code slewed down half a
code a cycle: the behavioural ring sat about 20 MHz fast (its vr 0.4322 V against 0.4318 V in the
fit). An open-loop run of the same deck (pen low, the logic in reset) measured +17.9 to +20.2 MHz.

**Cause.** Two: the first loop deck fed iref from a 10 uA source with 1 Mohm beside it, which took
about 0.3 uA (3%) of iref and so 3% of I0 (the tuning bench feeds iref through a PMOS mirror); and
the ring's surroundings in the loop deck (the pump on vr, the DAC's drivers) differ from the
tuning bench's, by a few microamps.

**Fix.** The loop decks feed iref through the same PMOS mirror as the tuning bench, and the
settling run is preceded by two cycles of the same deck with the loop open: the preset code is
moved by the measured offset over Kc times the DAC's step (the counting that the band search will
do on the chip).

**Still open.** With both fixes the settling runs of the sign-off run (CI's, 2026-12-20) still
walked the code away from the preset: from 317 to 311 at tt and from 834 to 814 at ss in 64
cycles, e running to -27 ps at tt and -117 ps at ss before turning back. The closed loop adds
about 2 MHz (tt) to 7 MHz (ss) that the open-loop run does not show; the cause is not found yet
(signoff/pending, `loop-preset-miss`).

**Second loop (review of the first loop, L1 and L5).** The behavioural ring is now fitted to the
transistor idl_pll's own open-loop run (doc/notes/loop-beh-ring-fit.md), the preset includes the
pump's Q0 and a type-I run refines it (doc/notes/loop-pump-q0.md). At tt (2026-12-20/21) the
transistor ring ran 6.48 MHz slow at code 366 with the loop open (17.5 codes), Q0 moved the preset
35.6 codes down to 348, the type-I run moved it 34.3 codes up to 382, and the closed loop settled
at 371; at ff the same steps gave 566, 581, 569 and a code still walking at 562. The loop's
charge at e = 0 builds over tens of cycles (the tail walks the code down at tt by 11 codes over
96 cycles), which a slow kick on vbp through its 100 kohm, 1 pF filter (review L2) would give;
the bias's branch is on it. Still open (signoff/pending, `loop-preset-miss`).
