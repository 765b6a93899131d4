# Model: bandwidth read on a coarse grid

**Seen.** The behavioural loop at tt, N = 20, 0 C gave 7.54 MHz and then 7.21 MHz of bandwidth
for two runs whose step responses differed by far less (by hand, 2026-12-20).

**Cause.** The bench took the first grid frequency below -3 dB on a grid of 161 points from
0.1 MHz to 125 MHz, 4.5% apart: 7.21 MHz and 7.54 MHz are neighbouring grid points.

**Fix.** 321 points (2.2% apart) and the crossing interpolated in log f between the two points that
bracket -3.01 dB.
