# rtl: the lock detector's density window does not hold at the specification's ramp rate

**Seen.** Logic bench with every hop case at one drift rate (`IDL_PPM=5`, `IDL_PPM=6`, commit
6b1282f, 2026-12-20; the RTL in Verilator around the loop model): lock was low when the hop came
in seven of the eight cases (in the eighth, 29 cycles after it), by the density criterion alone;
the count stayed right (no lol, no new search) and max |e| was 5.9 to 9.2 ps with the calibrated
shares. At 30 ppm max |e| reached 32 and 37 ps; at 56 ppm (`IDL_PPM=56`) 365 and 1,426 ps:
cycle slips.

**Cause.** In lock the density of ones is 1/2 + mean(e)/(2 tau), and the integral path moves
Ki*(2 density - 1) codes a cycle, so a ring drifting r codes a cycle needs a density of
1/2 + r/(2 Ki). The window 1/2 +- 1/16 (design review R5) holds r <= Ki/8 = 1/16 code a cycle at
Ki = 1/2; one code is Ilsb/I x alpha, about 74 ppm of f at 5 GHz (Ilsb 193 nA, I about 1.82 mA,
alpha 0.7), so the window holds a drift of about 4.6 ppm of f a reference cycle. The
specification's ramp, 0 to 105 C and back in 100 us, with the ring's move over 0 to 105 C at tt
of +8.9% at its slowest and +5.7% at its fastest (tuning bench, CI run), is about 7% in 50 us:
about 5.6 ppm a cycle, past the window. The integral path's slew is Ki codes a cycle at the
TDC's saturation, about 37 ppm a cycle at Ki = 1/2; the stretch ramp (10 us, about 56 ppm a
cycle) is past that, so its phase error grows until the loop slips (estimates from the loop's
equations and the figures above, confirmed in the bench's model at 56 ppm).

**Fix (in the logic).** A density miss clears lock but never opens the loop: lol and a new search
come only from a wrong count (idl_lockdet, idl_seq), so a ramp at 5.6 ppm runs with lock low and
no slip. Not fixed, and outside the logic's brief: lock stays low through the specification's
ramp, and the stretch ramp slips at Ki = 1/2. Either needs a larger integral gain while the ring
drifts, or a density window scaled to the integral's motion; both are the loop's and the
review's to decide. The ramp benches (model) are to confirm both figures.

**Since (commit 10846aa).** The integral filter's drift-rate path (CTRL bit 3) carries a steady
drift, so the density stays near 1/2: at `IDL_PPM=5` and `6` no failure (lock kept through every
hop case). The bench's study `IDL_RAMP=5.6` (a triangle, two periods) kept lock except 512 cycles
after the drift's start and 1,024 to 1,280 cycles after each turn, while r relearns the rate
(4,096 of 50,000 cycles low, no lol, max |e| 12.43 ps); without the rate path lock was low for
49,489 of them. The stretch ramp is not held either way: `IDL_RAMP=56,1250` slipped with lock low
throughout, max |e| 1,253 ps with the rate path and 672 ps without (r is learnt from blocks where
the loop slips). Not fixed: the stretch ramp needs the loop's own design.
