# Loop deck at every ratio: no operating point for the transistor deck at ff, N = 18 and 20

**Seen.** In the loop-ratios runs of 2026-12-21 (bench/loop_ratios.py, commit 0d68b82 with
bench/tune.py's retry of 2440ef7), ff, 0 C, N = 18 (band 19, code 421, vr held at 0.41522 V)
failed before its transient: the tuning fit had passed, but the loop's transistor deck (the loop
bench's pll_deck, loop open) found no operating point: dynamic gmin and true gmin stepping
failed, source stepping stopped on a singular matrix ("check nodes n.xpll.xdiv.x3.nnq4#t and
xpll.xdiv.x3.q", the divider's last cell, whose slave latch q the deck holds low by `.ic`), and
ngspice stopped with "Transient op failed, timestep too small" and exit status 1 (290 s of CPU,
most of it the fit). N = 20 (band 15, code 335, 0.735 V) failed the same way (269 s). Both
runs count as failed. ff N = 16, 17 and 19 (bands 24, 21 and 17) had passed.

**Cause.** A numerical failure of the deck's start, not of the IP: the operating point holds the
ring still (o1 at 0 V), vr at a set level and the divider's and TDC's latches at set states, so
Newton's method starts from no guess on a chain of high-gain latches and self-biased stages, as
in the tuning deck's note on its operating point (doc/notes/tune-op-start.md), where vr held
2 mV higher converged where the first start failed.

**Fix.** bench/loop_ratios.py (commit 6468719) starts a deck whose log shows no operating point
again, with vr held 2 mV above, then 2 mV below the fit's value (the failed log kept as
pll_open_op0.log and op1.log); the run then goes where the circuit takes it and every check is
as before. The loop bench's own deck (bench/loop_decks.py) is not changed here. With it N = 18
and N = 20 found their operating point at the second start (vr 2 mV higher) and passed every
check; the other 25 runs of the same version found theirs at the first start (doc/runs/
channels.md, the loop deck at every ratio).
