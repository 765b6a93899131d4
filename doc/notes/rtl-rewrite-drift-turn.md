# rtl: a share rewritten across a turn of the drift was far off

**Seen.** Logic bench's study `IDL_RAMP=5.6` (a triangular drift of 5.6 ppm of f a cycle, 12,500
cycles each way, two periods: the specification's ramp, 0 to 105 C and back in 100 us), the RTL
in Verilator around the loop model, commit 831396f, with and without the drift-rate path: the
fifth hop (band 11 to 10, cycle 44,621) swung e to -129 ps, and the sixth came with max |e| 130.6
ps behind it; no lol. The fourth hop (10 to 11, cycle 36,626) had come 874 cycles before the
drift turned (cycle 37,500), inside its rewrite's span.

**Cause.** The rewrite takes the code the loop would have settled to at the hop from the means of
two blocks (edges 513 to 1,024 and 1,025 to 1,536 after the hop), extrapolating their line back to
the hop. When the drift turns inside those 1,536 edges the line bends, the extrapolation misses by
up to (s1 - s2) x t, about 0.15 codes a cycle x several hundred cycles, and the share of boundary
10|11 was rewritten tens of codes off; the next hop across it used that share.

**Fix.** With the drift-rate path on, r carries the drift and the Ki path moves only by its dither
(at most 2 codes a block in the bench's steady drifts), so the rewrite is dropped when the Ki path
moved more than 4 codes in either of its two blocks: the drift changed in the span, or r is still
learning it. The share then stays as it was. r is also rescaled at the hop by the share, as the
offset is (the code's rate for a given drift of f follows the ring current, which the hop moves
by about 5%); in the bench's hop cases at 2 to 8 ppm this made no visible change to the Ki path's
motion in the two blocks (0 to 2 codes a block with and without it, seen with a $display in a
work copy). Commit 4c975b5: the same study gives max |e| 12.43 ps over both periods, six hops, no
lol; the bench's cases all pass.

**Still open.** With rate_en low there is no check, and the study gives the 130.79 ps again. A
drift that changed in the four or so blocks before a hop leaves the share unrewritten: with the
bench's drift starting as a step, at `IDL_PPM=15` the hop comes 3 blocks after the start and all
four hop cases keep their old share (the Ki path moved 3 to 9 codes a block; before the check
these shares were rewritten 0.5 to 0.9% off). The
4-code threshold is set from the model's dither, which has no random noise: to be checked against
the jitter budget's noise when it exists.
An override set, or rate_en written low and high again, inside a rewrite's span restarts the
rate path's blocks out of step with the measurement, and the check is then not made for that
rewrite (found by reading the RTL; no case covers it).
