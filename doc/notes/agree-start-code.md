# Agree: the settling run holds its start code 5 to 6 codes fast of the model's

**Seen.** With the TDC's gate cleared at the start (the note on the TDC's gate at the start), the
tt settling deck from start code 365 and e0 = +10 ps (2026-12-21, by hand, 33 cycles) fell from
+8.6 ps through 0 at cycle 9 to -9.9 ps at cycle 32, with the code at 365 to 363 throughout; the
model from the same start (its ring at the frequency that the settling deck's behavioural ring ran
at the fitted code 261, -49.758 MHz, moved by Kc x DAC step over 104 codes; the same kp, Ki, tau
and Q0) fell to 0 by cycle 16 and stayed within -0.6 ps. The difference grew to 9.1 ps at cycle 31
(91.4% of e0). The same run without the gate cleared settled at code 359 (tail mean -1.92 ps),
6 codes under the start code that the type-I run (code held at 363, pen high) had predicted.

**Cause.** Not separated. The model's equilibrium is the loop's equations' one (the pump's charge
bp x e plus Q0, the TDC's zero at 0, the ring linear in code from its fitted point); the deck's is
its transistors'. Three runs of the same deck do not fit one static line of the pump's charge
against e: the type-I run with the code held at 363 held e at +2.5 ps; the settled run held -1.9
ps at code 359; the run with the gate cleared was at -9.9 ps and still falling at code 363 to 365.
So something slow moves in the deck that the model does not have. Candidates: vbp, which feeds
the DAC and is kicked by the pump's and the TDC's pulses with a time constant of about 100 ns (the
note on the pump's Q0), not recorded in these runs; the pump's charge against e near e = 0 (the
note on the pump's slope); the DAC's step 100 codes from where the fit measured it.

**Fix.** None in the comparison: the model is built from the block fits and compared as it is; a
model moved to the run's settled code would compare the run with itself. The fit to fix is the
pump's charge against e near e = 0 (measured at +-1 ps as well as +-4 ps), with the DAC's step
taken at the start code; open.

**Since (branch h-loop, 2026-12-21).** With the decks' start mended (doc/notes/loop-dac-start.md)
the settling runs settle at their start code (tt 266, ff 506, ss 398; commits 8cf7263 and 97d0f81),
so the 5 to 6 codes were the start's drift. What is left between the model and the settling run:
the model settles to -1.7 ps (tt), -2.3 ps (ff), -1.2 ps (ss) where the runs settle to 0.2 to 0.7 ps,
and its first cycles fall faster (15% a cycle against 12% at tt), the pump in the deck giving
about 70 to 80% of the model's bp x e.
