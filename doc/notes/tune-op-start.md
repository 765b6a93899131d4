# Tuning bench: a run's operating point failed at tt, 0 C

**Seen.** In the check of the tuning bench's cheaper sweep (commit 7e4f09d, `signoff sim ... tune
--corner tt`, 2026-12-21 05:46 UTC), the first run at tt, 0 C stopped before its transient:
dynamic gmin, true gmin and source stepping all failed ("Transient op failed, timestep too small;
initial timepoint: trouble with node pbr"), and the bench stopped with it. Its deck differed from
the CI run's first run only in the band held at the start (0 in place of 16). Every operating
point of the CI run of 8ac3925 had needed source stepping too, and converged.

**Cause.** The operating point holds the ring still (o1 at 0 V, vr at a set level by `.ic`), so
stage 1's 630-fin PMOS drives the held node, and the buffer and the kit's extracted clock buffer
sit on a high-gain self-biased chain (rshunt = 1e10 lets it converge at all). Newton's method from
no guess fails here, and whether source stepping then finds the point depends on small things: by
hand on the failing deck, vr held at 0.442 V in place of 0.440 V converged, and so did the same
deck with a first guess (`.nodeset`) at the bias's six nodes (pbr, iref, vbp, vbn, I0's diode and
gate); the point found is the same circuit's either way.

**Fix.** The vbp check runs first and hands its one-copy operating point's bias nodes to the sweep.
A run whose log shows no operating point is started again once from those nodes as a first guess
(only a start for Newton's method); the first run, whose vr is a guess anyway, a second time with
vr 2 mV higher. Each retry is printed on the bench's log and the failed attempt's log is kept
(TAG_op0.log).
