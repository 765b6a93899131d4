# Divider channels: every trap run at ff, 0 C stopped at the clock's kit inverter

**Seen.** In the divider channels sweep (`make channels`, 2026-12-20) all nine runs at ff, 0 C
(0.735 V, cscale = rscale = 0.85) stopped between 0.62 and 3.70 ns with "Timestep too small ...
trouble with node xdrv.n_m0_d", the drain of the kit INVx2_ASAP7_75t_R that makes the ring-like
clock; the deck then printed run_failed and quit with status 1, and the sweep counted each as a
failure (not as a pass). Trap, chgtol = 1e-17, 10 ps largest step. The same node had stopped one
by-hand run at tt (3 GHz, 5 ps largest step) before. The runs at ss (0 and 105 C) and ff, 105 C
reached their ends with the same settings.

**Cause.** A numerical failure in the stimulus, not in the IP: the node is the kit cell's NMOS
drain behind its extracted network (attofarad capacitors and 10 ohm segments), whose time
constants are far below any step; with trap, Newton fails there at some edges of the fast, cold
corner. Not studied further.

**Fix.** At ff, 0 C only the deck uses `method=gear maxord=2` (same chgtol and largest step),
which the tooling notes list as a working setting on ASAP7; bench/channels.py sets it by point
(METHOD), so `make channels` repeats it. A 5 ns run of the failing N = 21 deck with gear passed
the point where trap stopped (0.62 ns). The gear runs' figures are in the divider channels run
record; gear was not compared with a 2 ps trap run at ff.

**Gear against trap at 2 ps (2026-12-21).** `python3 bench/channels.py --check-gear` (commit
0d68b82): the deck at ff, 0 C, N = 17 with trap at a 2 ps largest step reached its end (20.48 ns,
179 s of CPU), so trap fails there at the 10 ps step, not at 2 ps; the gear run at 10 ps (the
sweep's setting, 267 s) gave every edge of odiv, div and clk_out within 0.74 ps of it, gear's
0.47 to 0.60 ps earlier on average, and the same counts (five periods of 17). The 10 ps step's
own error with trap at tt, 25 C was 0.75 ps at most (the largest-step check), so gear at 10 ps
is as close to the 2 ps run as trap at 10 ps is where trap runs. The divider channels record,
method check at ff, 0 C. Other ratios at ff, 0 C were not compared.

