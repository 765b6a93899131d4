# Loop deck at every ratio: the tuning fit found no operating point at tt, N = 23

**Seen.** In the loop-ratios run (bench/loop_ratios.py, commit dc41344, 2026-12-21) tt, 25 C,
N = 23 failed before its loop deck was written: the loop bench's tuning fit (model/idl_model.py
fit_corner) stopped in its third round, the gain measure about the code, at band 6 code 466 (the
point at code 402 ran). Its tuning deck (bench/tune.py, one point, the ring held by `.ic v(o1)=0`,
vr at 0.4334 V) failed dynamic gmin stepping, true gmin stepping and source stepping ("singular
matrix: check nodes o3 and vr_s", then n.xring.nmn1#t and o1) and stopped with "Transient op
failed, timestep too small; initial timepoint: trouble with node pbr". The run counts as failed.

**Cause.** The operating point of the tuning deck with the ring held is known to fail chaotically
at a few starts (the tuning bench's own note: tt 0 C, vr 0.440 V failed where 0.442 V converged).
The tuning bench's sweep starts such a run again from the bias's nodes guessed and with vr 2 mV
higher (bench/tune.py sweep, op_tries), but fit_corner calls measure_many, which passes no
op_tries, so one failing start stops the fit. The loop bench at the sign-off corners has not met
one so far; the ratio sweep runs the fit 27 times and met one.

**Fix.** The retry is now the shared runner's (bench/tune.py _run_sched, commit 2440ef7): a run
whose log shows no operating point is started again. The bench's sweep passes its own starts as
before (the vbp check's bias nodes as a first guess, and vr 2 mV higher for its first run), so its
decks are unchanged. The importers' runs (simulate_many, under measure and measure_many) save the
bias's six nodes (pbr, iref, vbp, vbn, I0's diode pd and gate vb0) and take them from the call's
first run's operating point as the first guess for a later run that fails, then the same with vr
held 2 mV higher; the call's first run, whose vr is a guess anyway, is started again with vr 2 mV
higher, then 2 mV lower. A guess only starts Newton's method; the point found is the circuit's own.
A run that passes its operating point at the first start is as before. tt, N = 23 was run again
with it (doc/runs/channels.md, the loop deck at every ratio).
