# rtl: a hop with its share 5% off lost lock or passed tau

**Seen.** Logic bench, hop5_* cases (design review R6: a recorded offset 5% off must stay inside
tau and keep lock), N = 20, the ring drifting 2, 3 and 4 ppm of f a reference cycle, the RTL in
Verilator around the loop model (not the schematic). First form of the logic (commit 7e8842d):
the lock detector set lol on any bad window and the sequencer then started a new search, so
hop5_to_slower lost lock about 250 cycles after the hop and recalibrated with the loop open
(doc/notes/rtl-lockdet-lol.md). With lol from a wrong count only, and the gear off
(`IDL_NOGEAR=1 build/logic/Vidl_ctrl`, commit 6b1282f): six failures, all in hop5_*: max |e|
38.33 / 39.26 / 39.65 ps to the slower band at 2 / 3 / 4 ppm (each past tau, 38.3 ps, each with
lock cleared), 34.26 / 33.66 / 32.40 ps to the faster band (lock kept).

**Cause.** A share 5% off leaves a residual step of 7.9 to 8.6 MHz at the ring (5% of a band
step of about 3.4% of 5 GHz) that the integral path alone must remove. With the loop's tt design
(bp 0.14, Ki = 1/2, tau 38.3 ps) the linear loop's peak for a frequency step of d a cycle is
about 5.4 d (zeta 1.14): d = 8.6 MHz / 5 GHz x 4 ns = 6.9 ps, so about 37 ps, at tau. The
architecture's hop budget (a residual <= 2 MHz, <= 20 ps; "InuDriftLock: architecture and
budgets", section Logic) is met with the shares the band search calibrates (0.53% and 0.36% off
here, 0.9 and 0.6 MHz, max |e| 2.5 to 7.2 ps). The lock detector's density window bounds the
mean phase error: 1/2 +- 1/16 over 256 cycles is |mean e| <= tau/8 = 4.8 ps, or at Ki = 1/2 at
most 16 codes of integral motion in a window; the hop's correction (about 20 codes) and the
drift's tracking (about 8 codes a window at 3 ppm) add when they have the same sign, as on the
hop to the slower band while the ring drifts fast.

**Fix.** Two changes, both in the logic:
1. lol comes from a wrong count only, as the architecture's section Logic has it; a window that
   misses only the density or the run clears lock and the sequencer returns to acquisition with
   the loop running, never to a new search (idl_lockdet, idl_seq).
2. A gear after each hop: the integral step is 2*Ki for the 256 div edges after a hop
   (idl_integral, gear_en, register CTRL bit 2, on after reset). The residual is removed in half
   the bits: max |e| 35.50 / 35.84 / 36.48 ps to the slower band and 29.89 / 29.70 / 28.78 ps to
   the faster band (commit 6b1282f), all inside tau. zeta is about 0.8 for those 256 cycles (bi
   doubles); the steady-state loop is unchanged, and the hops with the calibrated share stay at
   2.5 to 7.2 ps.

**Still missed, then closed.** hop5_to_slower at 3 and 4 ppm cleared lock 249 and 47 cycles
after the hop (commit 77cd7bb): the density window held the drift's tracking and most of the
hop's correction. Closed by the integral filter's drift-rate path, which leaves the density at
1/2 in a steady drift (doc/notes/rtl-hop-drift-density.md; logic bench at commit 10846aa: no
failure). The calibrated shares and the rewrite after each hop (0.00 to 0.15% off in every hop
case) keep real hops far from a 5% error.
