# Agree: the model's first edge missed its e0 at ss and ff

**Seen.** In the second CI run (commit 8ac3925, loop bench) the comparison of the model with the
settling run stopped at its start check at ss and ff: the model's first e was 11.11 ps (ss) and
11.17 ps (ff) where e0 = 10 ps was stated, outside the check's 0.5 ps plus 5% of e0; at ss the
transistor run's comparison stopped the same way (24.88 ps for the run's 23.18 ps). So the bench
exited 1 there and gave no agree_pct.

**Cause.** The model's deck (model/idl_loop.cir) places div e0 late for a ring at fv, and the
first compared edge comes T/2 later. Its ring runs at its own frequency at the start code: the
fitted point (the frequency that the run's ring had at the fitted code) moved by the DAC's steps
to the start code and by Q0's steady current. At ss the start code 480 was 92 codes above the
fitted code 388, where the settling deck's ring ran 48.5 MHz slow: 4.2 MHz slow at 480, so div
drifted (T/2)(4.2 MHz / 6 GHz) = 1.4 ps later before the first edge. At tt the two nearly
cancelled (0.8 MHz, 0.3 ps), so the check passed there. The settling deck places its div the same
way, so its own first e is not the stated e0 either.

**Fix.** phase_step (model/idl_loopmodel.py) takes that drift out of the placement: e0 less
(T/2)(fv - f_start)/fv, with f_start the model ring's frequency at the start code, so that its
first compared edge is e0 (by hand on the ss inputs of the CI run: 9.85 ps for 10 ps, the 0.15 ps
being the first pulse's own charge). The settling run's comparison now starts the model from the
run's own first e at T/2, as the transistor run's does, and takes its percentage of that e; the
start check and its tolerance are unchanged.
