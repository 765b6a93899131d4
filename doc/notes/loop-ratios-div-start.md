# Loop deck at every ratio: the first two div periods are the divider's start

**Seen.** The first run of bench/loop_ratios.py (tt, 25 C, N = 16, band 16, code 500, commit
66db3d8, 2026-12-21, the loop bench's 3.5 reference cycles) failed its count: its three div
periods came to 15.24, 15.64 and 16.00 cycles of clk_out. Run again with the divider's clock odiv
and the ring's node o3 also written (commit d877b02), they were 15.35, 15.64 and 16.00 cycles of
odiv and 15.30, 15.64 and 16.00 of o3, with o3 and odiv within 0.06 cycle of each other over the
run (the buffer passes every ring cycle). So clk_out was not the cause. Seen on odiv's edges, the
divider's first period from its first div rise (0.88 ns) is 15 input cycles, and its second rise
comes 190 ps after its odiv edge where every later rise comes 100 ps after it. The second period
is 16 cycles, and from the third rise on every period is 16.00. At tt, N = 20 (the loop bench's
own ratio, CI run of 8ac3925) the same three-period count gave 19.98 and 20.00.

**Cause.** The deck sets only the divider's last cell's slave latch and div in the operating point
(`.ic`); the other cells start in whatever state the solver finds (doc/notes/loop-trans-div-start.md).
At N = 16 that start makes one count short and one div rise come out of a later cell's path, 90 ps
late. It is the start, not the ratio: the divider alone counts 16 from 1 ns on at every corner
and temperature (doc/runs/channels.md, Counts).

**Fix.** The script runs the deck for 5.5 reference cycles instead of 3.5 (five div rises at every
ratio) and judges every period from the third div rise on (at least two), printing the first two
as well. The start itself is not mended here: it remains the open item loop-trans-div-start.
