# Offset bench: the largest time step

**Seen.** (1) At a 20 ps largest step (trap, chgtol = 1e-17) one of four cases stopped at 7.7 ns
with "timestep too small" at tt (a development run by hand). (2) At 10 ps, in the first ff run,
seeds 13 and 30 stopped at 5.8 and 9.5 ns the same way (trouble node refr, the reference driver's
input), with ngspice's exit code 0; tt and ss ran all 33 cases at 10 ps.

**Cause.** Not found beyond the tooling notes' entry on the step: the 10 to 20 ps that held on the
loop's settling decks does not hold for every seed here.

**Fix.** The bench keeps 10 ps and runs a case that stops short again at 5 ps, then 2 ps (an `if`
on the case's last time point in the .control block); each retry is logged and counted as the
figure `retries`, and every case's end is still checked. Accuracy of 10 ps against 2 ps, the
bench's own cases by hand at tt (nominal at e = -5, 0, +5 ps and seed 1): the nominal offset
+4.081 ps against +4.070 ps, seed 1 -1.579 ps against -1.524 ps, slope_ratio 1.1885 against
1.1897. The 2 ps run took 260 s of CPU for 4 cases (about 60 s a case against about 22 s).
