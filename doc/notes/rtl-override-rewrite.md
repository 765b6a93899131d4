# rtl: a held override let the rewrite learn shares from an open loop

**Seen.** Logic bench, case share_override, on the RTL of commit 670b8fc (the RTL in Verilator
around the loop model). In lock at N = 20 (band 9), band and code were held by the override
registers with the code 8 short, as in pinned_code, for 32 windows. When the overrides were
released the table had three new pairs, each 11 to 13% under the pair it replaced: boundary 6 from
2794/2918 to 2423/2516, boundary 7 from 3222/3416 to 2852/2981 and boundary 8 from 2932/3102 to
2559/2663. The fault showed first in a form of share_reset_timeout that was not committed, which
held the overrides through the 64 windows of the time-out with the ring 20% fast: boundaries 3 to
8 changed and boundary 9's rewritten pair went from 3043/3191 to 2738/2857.

**Cause.** The integral filter runs on behind the overrides. With the code 8 short the bit's
density is about 0.7, so the filter's own code climbs to the top end and the band hops (band 9 to
5 in the 32 windows). Each hop starts the measurement of its step, and the rewrite wrote what it
measured. The ring was held, so that step is not the ring's. The rate path already stops learning
while an override is held (rate_hold), but the rewrite did not.

**Fix.** A measurement during which rate_hold was high at any div edge, from its hop to its end,
writes no share (meas_held in idl_integral). With it share_override passes with the table
unchanged, and every other case of the bench gives the same line as before.

**Left open.** The filter still hops while an override is held. In share_override the ring
jumps from band 9 to band 5 at the release, the count is wrong, and the loop locks again only
after the acquisition time-out and a new search (173,510 cycles). Whether hops should also wait
for the release is a behaviour change of the overrides and was not made here.
