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

**Fix made (branch h-agree, commits b271d6b, bc3865e, be0d02f).** Both transistor decks set the
divider's state in the operating point from a stated state (bench/loop_decks.py DIV_RESET: every
cell's q and m low, both latches of each static flip-flop, the TSPC cell's zq and zm, and div);
the open-loop run writes the cells' 30 nodes and div, and the loop bench stops unless each was at
a rail at time 0 and the stated ones at their stated levels, so the closed run's divider starts
as the open-loop run's did at the instant from which ref is placed. Two tries before it: copying
the open-loop run's operating point as the solver left it (b271d6b) ran at ss, but at tt that
operating point had the second cell's slave latch and the TSPC cell's zm at 0.34 V, a metastable
start the copy would carry over; and setting all 31 nodes in the closed deck at the open-loop
run's levels (bc3865e) stopped the closed deck's operating point at tt (gmin and source stepping
failed). The loop bench also stops with no agree_pct when the transistor run's first e is more
than E0_TRANS (20 ps) from its placed 20 ps: a divider in another state moves it by whole ring
cycles (167 to 250 ps).
