# Tuning bench: clk_out's duty missed at one point when its edges straddle the count window

**Seen.** `signoff sim signoff/inudriftlock.toml tune --corner ss -j 1 --out build/tune_ss` on
branch h-bias at 6d6e116 (the bias sized for matching), 2026-12-21: at ss 0 C the bench printed
all its figures, then stopped with "tune: clk_out duty not measured at every point". The point is
band 8, code 1023 (4.53 GHz, four full cycles counted). ss 105 C and both ff runs passed.

**Cause.** The bench counts each point from the first to the last crossing of one ring node in
the window (here o1 falling, 4.7596 to 5.6417 ns) and reads clk_out's duty only from clk_out's
crossings between those two instants. It needs MIN_CYCLES - 1 = 3 whole clk_out periods. At this
point clk_out rose 0.4 ps before the window's first crossing and 0.1 ps after its last, so only
two whole periods lay inside. Which point hits this depends on the buffer's delay against the ring
node's edge, so a change of the ring's current anywhere can move it from one point to another.

**Fix.** The duty is read from clk_out's own crossings over the whole settled window of the point
(from the end of its settling part to its end), not between the ring node's first and last counted
crossings. Run at ss (`signoff sim signoff/inudriftlock.toml tune --corner ss --out build/tune_ss`,
the merged tree with the bias, DAC, pump and comparator sized for matching, 2026-12-21): both
temperature ends measured every point's duty (50.5 to 52.0%), and fmin, fmax and band overlap were
met (2.045 / 6.941 GHz and 38.1% at 0 C, 2.171 / 7.070 GHz and 34.9% at 105 C).
