# Operating points: the failed gmin steppings cost most of each transistor deck's start

**Seen.** The loop bench's open-loop run on transistors (the whole idl_pll, tt, commit fee85a5)
took 430 s of wall time for 3.5 reference cycles on a loaded machine. Run by hand with the
transient cut to 20 ps and `rusage all`, its start alone took 120 s of CPU and 8,189 Newton
iterations. The log shows why: ngspice tried dynamic gmin stepping, then true gmin stepping, both
failed, and source stepping converged. Every deck of the loop bench (fits,
settling decks, transistor decks), of the tuning bench's sweep and of the model bench's ring fits
logs the same sequence.

**Cause.** The decks hold many nodes that only leakage and rshunt define in the operating point
(the band bank's off plates, the divider's and the TDC gate's internal nodes between stacked
devices: "singular matrix" warnings at xdiv.x1's and the gate's internal nodes during gmin
stepping). Gmin stepping does not converge with them, and its failed attempts cost most of the
start; source stepping converges every time.

**Fix.** `.options gminsteps=0` in the loop bench's decks (bench/loop_decks.py) and the tuning
bench's runs (bench/tune.py): ngspice goes from Newton straight to source stepping. A deck whose
operating point still fails is run once more with ngspice's whole sequence. Measured by hand
(2026-12-21) on decks that the loop bench wrote at tt (commit fee85a5), user CPU of ngspice:

| deck | CPU, gmin stepping on | off | largest node difference in the operating point | result |
|---|---|---|---|---|
| transistor idl_pll, open loop, 20 ps | 120 s | 29 s | 0.18 mV (TDC gate node rai) | saved vectors at 20 ps within 1.1 uV |
| settling deck, open loop, 1.5 cycles | 39 s | 23 s | 0.69 mV (TDC gate node m2bp) | div, vr and vint within 15 uV at the end, the ring's phase node within 2e-5 |
| tuning deck (fit, one point) | 9.6 s | 7.3 s | 0.08 mV (divider cell's xm1) | f within 0.02 ppm |

The nodes that differ are internal nodes that no stage drives in the operating point; the first
switching edge sets them. The TDC's fit deck gained only 1 s (its first nanosecond is at a 2 ps
step), so tdc.py was not changed.

**Hazard found with it.** The TDC's StrongARM comparator is set by no deck in the operating point.
Most decks found it at its metastable balance (both outputs near 0.36 V) whichever stepping
converged, and the open-loop transistor deck at ss found it resolved both ways. The loop bench's
settling deck at ss found it resolved (o1 at VDD, o2 at VSS) with gmin stepping off and balanced
with it on, and the run took another path: with it on the same deck did not settle in 32 cycles,
with it off it settled to 0.39 ps (doc/runs/ci-cost.md). The comparator's state should be set in
the decks, as the gate's latches are, before the settling figures at ss are repeatable.

**The comparator's start, mended.** The loop decks now set the comparator decided (bit 0) in the
operating point, with an .ic of 0 V on its node o2; o1 and the output latch follow (the helper
`comparator_ic` in bench/loop_decks.py, commit 9450461). The ss settling deck so set, with gmin
stepping on, solved its operating point with o1 at VDD, o2 at 0 and the bit 0, where without the
.ic it had found o1 and o2 both at 0.355 V, and ran its first 1.5 ns (by hand, 2026-12-21). In the
CI runs of 9450461 the settling runs settled in 32 cycles at every corner (static error 1.49 /
0.63 / 0.30 ps at tt / ss / ff, doc/runs/ci.md).
