# TDC bench: too few cycles of bit 1 at ss to fit the charges

**Seen.** `make tdc` at commit b2de9d9 (2026-12-22, 00:10 to 00:42 UTC) ran to its end at tt
(984 s of CPU) and stopped at ss after N = 16's sweep: "too few cycles of each bit inside tau to
fit the charges (5 with 0, 1 with 1)". The same stop, with bit 0 short, ended attempt 1 at tau
at ff (25 kohm, the note on tau at the corners).

**Cause.** The sweep had one reference cycle a point, and vint started far from vcm. At ss with
the bias sized for matching, vcm sits at 0.350 V, 17 mV above VDD/2, and the bench sets vint 15 mV
under VDD/2 in the operating point (0.318 V). The first cycle (e = 0, not fitted) used bit 1 and
took vint down to 0.299 V, and the next four points (-0.6 to +0.12 tau) all used bit 0 while vint
climbed 9 to 20 mV a cycle to vcm. The cycle table (build/tdc/ss/spec/tdc/ss/tdc_16.csv):

| point (e / tau) | -0.6 | -0.36 | -0.12 | +0.12 | +0.36 | +0.6 |
|---|---|---|---|---|---|---|
| bit used | 0 | 0 | 0 | 0 | 1 | 0 |
| vint at the cycle's start (V) | 0.299 | 0.307 | 0.320 | 0.337 | 0.356 | 0.343 |

**Fix.** The sweep now starts with six reference cycles at e = 0 (SWEEP_WARM in bench/tdc.py,
the note on the sweep's start), so vint has reached its limit cycle about vcm before the first
point, and each point keeps one cycle. A first fix ran each point twice (c2b40d4, as fit() runs
its points); `make tdc`'s runs at c2b40d4 were made with it. The two were merged as one: the warm
cycles, which cost six cycles at each N where the doubled points cost six and fix the cause
rather than outlast it.
