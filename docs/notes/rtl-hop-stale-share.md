# rtl: a hop with its share 5% off lost lock or passed tau

**Seen.** Logic bench, hop5_* cases (design review R6: a recorded offset 5% off must stay inside
tau and keep lock), N = 20, the ring drifting 2, 3 and 4 ppm of f a reference cycle, the RTL in
Verilator around the loop model (not the schematic). First form of the logic (commit 7e8842d):
the lock detector set lol on any bad window and the sequencer then started a new search, so
hop5_to_slower lost lock about 250 cycles after the hop and recalibrated with the loop open.
With lol from a wrong count only (below) the loop ran on, but with the gear off
(`IDL_NOGEAR=1`, commit d65c563) four of the six hop5 cases still cleared lock and one passed
tau: max |e| 32.93 / 34.06 / 35.28 ps (to the slower band at 2 / 3 / 4 ppm) and 39.61 / 38.22 /
36.95 ps (to the faster band), tau 38.3 ps.

**Cause.** A share 5% off leaves a residual step of 7.9 to 8.6 MHz at the ring (5% of a band
step of about 3.4% of 5 GHz) that the integral path alone must remove. With the loop's tt design
(bp 0.14, Ki = 1/2, tau 38.3 ps) the linear loop's peak for a frequency step d a cycle is about
5.4 d (zeta 1.14): d = 8.6 MHz / 5 GHz x 4 ns = 6.9 ps, so about 37 ps, at tau. The architecture's
hop budget (a residual <= 2 MHz, <= 20 ps; section Logic) is met with the calibrated shares
(0.3 to 1.3% off, 0.5 to 2.1 MHz, max |e| 2.5 to 7.2 ps), not with a 5% error. The lock
detector's density window is a bound on the mean phase error: 1/2 +- 1/16 over 256 cycles is
|mean e| <= tau/8 = 4.8 ps, or at Ki = 1/2 at most 16 codes of integral motion in a window; the
hop's correction (about 20 codes) and the drift's tracking (about 8 codes a window at 3 ppm)
add when they have the same sign.

**Fix.** Two changes, both in the logic:
1. lol comes from a wrong count only, as "InuDriftLock: architecture and budgets", section Logic,
   has it ("any other count, 0 included, sets lol"); a window that misses only the density or
   the run clears lock, and the sequencer returns to acquisition with the loop running, not to
   a new search (idl_lockdet, idl_seq). The first form was stricter than the architecture and
   turned a density miss into an open loop.
2. A gear after each hop: the integral step is 2*Ki for the 256 div edges after a hop
   (idl_integral, gear_en, register CTRL bit 2, on after reset). The residual is then removed in
   half the bits: max |e| 30.95 to 34.89 ps over the six hop5 cases (margin 3.4 ps or more to
   tau), and five of the six keep lock. zeta is about 0.8 for those 256 cycles (bi doubles); the
   steady-state loop is unchanged, and the hop cases with the calibrated share are unchanged
   within 0.4 ps.

**Still missed.** hop5_to_slower_4ppm: lock cleared 47 cycles after the hop (the density window
held the drift's 10 codes and most of the hop's correction). The miss stays in the bench. Closing
it needs a larger integral gain or a wider density window, both outside the logic's brief (the
loop's design and the lock criterion of design review R5); the calibrated shares and the rewrite
after each hop (0.66 to 0.94% off in every hop case) keep real hops far from it.
