# TDC bench: no operating point at tt for the divider's calibration deck

**Seen.** `make tdc` (bench tdc through bench/sweeps.toml, commit 4289b7a, 2026-12-22 00:03 UTC)
stopped at tt in its first deck, cal16 (the real divider at N = 16): dynamic gmin stepping, true
gmin stepping and source stepping all failed ("singular matrix" at xt.xgate.nn2ra's internal
node, the gate's reset device), then "Transient op failed, timestep too small" at refr. The bench
had last run to its end at tt at e82f46f. At ss the same bench got past cal16 (stopped by hand in
its N = 16 sweep, to run every corner with the fix).

**Cause.** The bias sized for matching (6d6e116, merged at f0a69d3). By hand on the failing deck,
2026-12-22 (tt, the run's header and cells; wall time, or ngspice user CPU where given):

| deck | operating point | time |
|---|---|---|
| as the bench wrote it | none (every stepping failed) | |
| idl_strongarm from before its sizing (f025228^) | none | 20 s to the stop |
| idl_bias from before its sizing (6d6e116^) | found (gmin stepping, with "singular matrix" warnings at the gate's reset devices); ran its 6 ns | 40 s |
| `gminsteps=0` added, cut to 20 ps | none (source stepping failed) | 11 s of CPU |
| the gate's q1b and q2b set high as well, cut to 20 ps | none | 16 s of CPU |
| the divider's last slave latch and div set low (`.ic v(xdiv.x3.q)=0 v(div)=0`), cut to 20 ps | found | 9 s of CPU |
| the same, the whole 6 ns | found; ran to its end | 45 s of CPU |

Why the new bias leaves the divider's deck without a solution was not traced further. The loop
decks have set the same two nodes since the divider's stated start (bench/loop_decks.py), and the
fit decks (div from a source, the loop and model benches) were not affected.

**Fix.** The bench's divider decks set the last cell's slave latch and div low in the operating
point, as the loop's decks do (bench/tdc.py, deck()). fit() is unchanged, so no CI bench moves.
