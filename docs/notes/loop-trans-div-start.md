# Loop bench: the transistor run's divider can start in another state than its open-loop run's

**Seen.** In the loop bench at tt, commit fffe25d (2026-12-21), the transistor run was placed to
start with div 20 ps late and started at e = -378 ps: div's second rising edge came at 3.111 ns,
where the open-loop run it was placed from (and attempt 3's closed run) had it at 3.510 ns, two
ring cycles (400 ps) earlier. The run pulled in from there (e -378 to -176 ps, right count and
sign, `locked = 1` by the check), but it was not the run from lock with a small error that the
bench means, and its agree figure compares a pull-in.

**Cause.** The ref placement takes div's edges from the open-loop run, so it assumes both decks'
dividers start alike. Only the last cell's slave latch and div are set (`.ic`); the other cells'
latches take whatever the operating point's solver finds, and a change elsewhere in the deck (here
the TDC gate's `.ic`, qb alone instead of q and qb) moved one of them.

**Fix (not made; signoff/pending loop-trans-div-start).** Set every divider cell's state in the
operating point in both decks, or place ref from the closed deck's own first divided edges (its
first cycles with pen low, run in pipe mode before ref's first edge is due), and stop the bench
when the first compared e is not the placed one within a few ps.
