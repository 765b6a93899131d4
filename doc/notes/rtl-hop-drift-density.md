# rtl: a hop with its share 5% off cleared lock while the ring drifted fast

**Seen.** Logic bench, cases hop5_to_slower_3ppm and hop5_to_slower_4ppm (design review R6: a
share 5% off must stay inside tau and keep lock), the RTL in Verilator around the loop model
(not the schematic), commit 77cd7bb: lock cleared 249 and 47 cycles after the hop; the count
stayed right (no lol) and max |e| was 35.84 and 36.48 ps, inside tau (38.3 ps).

**Cause.** The lock detector's density window (1/2 +- 1/16 over 256 cycles: 112 to 144 ones)
bounds the integral path's motion in a window to 16 codes at Ki = 1/2. A ring drifting r codes a
cycle is tracked by the Ki path alone at a density of 1/2 + r/(2 Ki): at 4 ppm of f a cycle
(0.054 codes) that is about 114 ones a window, 2 from the edge. The hop's residual with the share
5% off (about 22 codes, 8.6 MHz) is removed in the next 50 to 100 cycles, in the same direction
as the drift's tracking on the hop to the slower band, so the window that holds the hop and the
drift before it misses. It is the window's budget, not the hop's excursion, that is short: any
correction of more than a few codes, however fast, lands in a window already nearly spent.

**Attempt 1, not kept: a stronger gear after the hop.** The step after a hop raised from 2*Ki to
4*Ki and to 8*Ki for 256 div edges (also 4*Ki for 511 edges), so the residual costs fewer bits
(work copies of rtl/idl_integral.sv built by hand, 2026-12-20). 4*Ki: one miss left
(hop5_to_slower_4ppm, lock cleared 47 cycles after the hop, the same window; 511 edges changed
nothing). 8*Ki: no miss at 2 to 4 ppm (max |e| 29.5 to 31.7 ps to the slower band, 19.6 to 20.4
ps to the faster), but at `IDL_PPM=5` and `6` all four hop cases missed at either gear (lock low
when the hop came or 29 cycles after it), the calibrated hops' excursion rose from 7.2 to 9.2 ps,
and Ki = 4 for 256 cycles gives zeta about 0.4 (about 0.3 with the KI register at 1, Ki = 8). It moves the
miss to a faster drift and weakens the loop after every hop: not kept.

**Fix (attempt 2, kept).** A drift-rate path in the integral filter (rtl/idl_integral.sv, CTRL
bit 3, on after reset): a rate r is added on every div edge, c[n+1] = c[n] + Ki*(2b - 1) + r,
learnt in blocks of 512 div edges from what the Ki path still carried (r += half of it a block),
rescaled at a hop as the offset is, held at 0 while an override is set. In a steady drift the
density returns to 1/2 and the window's whole margin is left to the hop. Logic bench, commit
10846aa: no failure; hop5 max |e| 33.34 / 33.71 / 33.96 ps to the slower band, 33.31 / 33.08 /
33.30 ps to the faster (the faster ones rose from 28.78 to 29.89 ps: the drift's tracking error
no longer offsets their excursion), the calibrated hops 1.5 to 4.3 ps (were 2.5 to 7.2). The gear
is still needed: with the rate path and the gear off (`IDL_NOGEAR=1`) five hop5 cases miss.
Figures and studies: "Run record: the logic", section "Attempts on the 5%-off hop at fast drift".
