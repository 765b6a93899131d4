# Model bench: over the CI budget's share (design review of the first loop, L7)

**Seen.** The model bench took 765, 617 and 601 s of CPU at ss, tt and ff in the CI run of 8ac3925,
against the review's 400 s a corner (doc/runs/ci.md).

**Cause.** Three parts, each about a third: the ring's fits (bench/tune.py's `measure_many`, five
points at two temperatures: four runs a temperature, one of them a short run for vr at each of the
three codes), the 18 behavioural loop runs (about 160,000 time points each at a 20 ps largest step,
which the loop's accuracy needs: at 30 ps and more the fitted bandwidth falls and the misfit
grows), and the jitter estimate's ISF transient at ss (a hundredth of a ring cycle a step). In the
behavioural deck two expressions of the DAC's ten tanh-smoothed bits (the DAC's current and, for
the record, the code) were evaluated with their ten derivatives at every Newton iteration: about
two fifths of the runs' CPU.

**Fix (commits 84a6322, d89cc65, 495ae20; doc/runs/model.md, Cost).** The ring's fifth point at
band 15, code 0 (two codes: three tuning runs a temperature); the ISF's step a fiftieth of a
cycle (the estimate 2.7% lower on the same deck); the DAC's bits as ten linear sources on their
bridges' 10 ps ramps and the code read from the DAC's own current. 530, 453 and 427 s at ss, tt and
ff on a loaded machine: **still over 400 s**. What is left is mostly the other benches' functions
that the model bench calls (the tuning bench's `measure_many` 160 to 200 s, bench/pump_fit.py about
90 s) and the behavioural runs' 20 ps step (about 155 s). The item model-cost (a share of 400 s a corner set while the budget was open) left the open items when the CI run of fb5df79 summed 8,523 s over all benches, inside the 3 hours of L7 (doc/runs/ci.md).
