# Bench tdc: too few cycles of one bit at the corners' crossings

**Seen.** `make crossings` (bench/crossings.py run at aa30980, 2026-12-22) ran bench `tdc` once at
each crossing. Three of the four stopped after the N = 16 run with "too few cycles of each bit
inside tau to fit the charges": slow and cold (ss, 0 C) and ss with rscale = cscale = 0.85 had 5
cycles with bit 0 and 1 with bit 1, and ff with rscale = cscale = 1.15 had 2 with bit 0 over only
8 ps of e. Fast and hot at low supply (ff, 105 C, 0.665 V) ran. In every run the TDC itself worked:
each cycle's step of vint had the sign and size that its bit and e call for (tdc_16.csv in each
run's folder).

**Cause.** The divider run's sweep starts with vint 15 to 47 mV away from vcm (sampled 1 ns before
the first reference edge: -47 mV at ss, 0 C, -35 mV at ss with 0.85, +15 mV at ff with 1.15),
and the steps are about 17 mV a cycle. The schedule had one cycle at e = 0 and then one pass of the
six points inside tau, so the first three or four points all took the bit that brings vint back,
and the fit (two cycles of each bit, spread over 0.3 tau) failed. At the sign-off corners the start
happened to leave enough of both bits.

**Fix.** The divider runs now begin with six cycles at e = 0 (SWEEP_WARM in bench/tdc.py), which
brings the integrator into its limit cycle from up to about 100 mV away before the points start.
fit() and case C1 keep their single warm cycle. The cost is five more reference cycles at each N.
After it (b22f7a7) the bench ran at all four crossings with every
figure inside its limit: tau 35.3 to 46.2 ps, the gain within 6.2% of 1/(2 tau), the zero within
0.74 ps of the PFD's, at 1,314 to 1,748 s of CPU a run (967 s before, at the one crossing that
ran). At ss and ff it ran too (tau 50.08 and 31.01 ps); at tt its calibration deck found no
operating point, which the warm cycles do not touch (doc/runs/crossings.md).
