# rtl: a reset of the integral filter wrote zeros into boundary 0

**Seen.** Design review of the second loop, M5, and the logic bench's cases share_reset_stop,
share_reset_lol and share_reset_timeout on the RTL of commit a98dab4 (the RTL in Verilator around
the loop model). At N = 20 the loop locked in band 9, the ring drifted 3 ppm of f a cycle, the
band hopped to 10 and boundary 9's pair was rewritten from 3026/3206 to 3043/3191. A stop, a loss
of lock (div stopped) or an acquisition time-out then took boundary 0 from 2794/2918 to 0/0. The
next search repairs boundary 0 only when it chooses band 2 or below, so a later hop across it
would load no offset.

**Cause.** The rewrite crosses into the reference domain as a toggle (wr_tgl) with its pair and
boundary held. The integral filter's reset clears wr_tgl, wr_bnd and the held pair, but the
reference side's synchroniser (u_sync_wr and wr_tgl_d) is reset only by rst_n. After an odd number
of rewrites wr_tgl is 1, so the loop's reset reads on the reference side as one more toggle, with
boundary 0 and two zero shares as its data. With the reset before the first rewrite wr_tgl was
already 0 and nothing was written.

**Fix.** idl_ctrl takes a rewrite only while loop_on_q is high (rw_en = toggle and loop_on_q).
loop_on_q is the flop whose fall asserts the filter's reset, so the reset's toggle and its cleared
data reach the reference side two flops after the mask is in place. The synchroniser keeps
following wr_tgl, and every path back to a running loop passes through a band search, so both
sides agree long before the mask lifts. A rewrite still in flight at the moment of a stop is
dropped, and the table keeps the old pair.

Resetting the crossing (wr_tgl, wr_bnd, the held pair) by rst_n alone was not chosen. The
rewrite's state machine would still be reset by the loop, asynchronously to div, so a stop that
landed on the edge that loads the pair could leave a half-loaded pair behind a valid toggle. The
mask has no such race because it acts in the reference domain, where the reset starts.

With the fix the three cases pass, boundary 0 reads 2794/2918 after each reset, and after a new
start and lock a second hop's rewrite (boundary 10) still reaches the table.
