# Offset bench: 750 to 880 s of CPU a corner against the review's budget

**Seen.** Bench `offset` took 805, 760 and 864 s of CPU at tt, ss and ff in the CI run of
8ac3925 (33 cases of 4 reference cycles, 16.8 ns each), over a quarter of the review's 3-hour
budget for a whole CI run (design review of the first loop, L7). The task: at most 350 s a
corner, with the 30 seeds, the checks and the figures kept.

**Cause.** Measured on the nominal case at tt by hand (ngspice `rusage`, the bench's own deck,
trap, chgtol 1e-17, 10 ps largest step): 7,718 Newton iterations, 2,444 accepted and 341 rejected
time points, about 2.6 ms an iteration (about 87% of it device evaluation). Split by stopping the
same case at 0.95, 1.5, 2.5, 2.85, 3.5 and 4.95 ns, one cycle costs about 1,960 iterations: 760
at the rising edges (drivers, muxes, delay, gate, pulses, the gate's reset, the comparator), 250
at div's fall, 430 at ref's fall (the select latch opens, sel and the muxes switch) and about 520
where nothing switches, held at one point per 10 ps by the largest step. So a case costs what its
edges cost, and a quarter of it is the step cap between them.

What did not help (each the bench's functions by hand on 6 seeds, the old design, tt):
- a 20 ps largest step: 17 s a case against 21 s, one case in nine stopped with "timestep too
  small" and ran again;
- 50 ps: three cases in nine stopped short (about 200 ps after the second cycle's edge, where the
  gate's reset clears its flops and the comparator is clocked; ngspice names the first driver's
  input, refr, as the trouble node whatever drives it), and the retries at 5 ps cost more than
  the saving; trap with xmu = 0.45 or 0.4 and the kit cells replaced by plain devices did not
  stop that; gear (maxord 2) ran all nine but cost 22 s a case (2,005 points and 687 rejected for
  the nominal case);
- chgtol 1e-16: offsets moved up to 0.7 ps and two cases in nine still stopped short;
- starting vint 10 mV above vcm (so the comparator never starts balanced): offsets moved 0.5 ps
  and cases still stopped.

**Fix** (bench/offset.py, bench/offset.sp):
- Fewer edges. Each case runs the settling cycle and two measured windows (bit 0, bit 1), and the
  windows run from 0.8 ns after one reference edge to 0.8 ns after the next, so the last cycle's
  falling edges and quiet time are not run (2.6 periods a case instead of 4). vint does not move
  between 0.8 ns and the next edge but for its leak, which each window holds once. nom_0 measures
  four windows (0, 1, 0, 1) for the repeat figure, which is now nom_0's alone: the seeds' own
  repeatability is no longer printed (it was 0.02 to 0.24 ps over 8 seeds of the new design in a
  5-cycle run by hand).
- div falls with ref (its high time 2.0 ns, 8 ring cycles at 4 GHz, instead of 1.6 ns at 5 GHz):
  one falling-edge event a cycle. The TDC is timed from the rising edges; the falls only open the
  select latch.
- A 50 ps largest step, with breakpoints every 20 ps from 100 to 400 ps after each reference edge
  (a PWL source that drives nothing): after each, ngspice restarts the step at a tenth of the gap,
  so the gate's reset and the comparator are never entered with a large step. A case that still
  stops short runs again at 10 ps, then 5 ps (`retries`).
- No operating-point transient per case: idl_tdc_cp's 10 Mohm already puts vint at vcm in each
  case's own operating point.
- The drivers are plain transistors with the kit INVx2's devices (no extracted network).

Effect on 6 seeds by hand (the old design, tt): 98 s for 9 cases against about 190 s, no retry;
each seed's offset within 0.05 to 0.34 ps of the CI run's (the driver change alone moved them 0.1
to 0.25 ps). The bench's run at tt on all 33 cases is in doc/runs/offset.md.
