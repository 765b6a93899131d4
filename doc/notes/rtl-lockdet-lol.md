# rtl: the first lock detector opened the loop on a density miss

**Seen.** Logic bench, first form (commit 7e8842d): case hop_to_slower with its share 5% off, the
RTL in Verilator around the loop model: lock lost 250 cycles after the hop, the band went to 16
and the code to 512 (the band search's first count), e wandered over +-2 ns.

**Cause.** idl_lockdet gave a lol pulse on any bad window while locked, and idl_seq answered a lol
pulse with a new search (pen low, the loop open). The hop's residual step had moved the mean
phase error past the density window (tau/8) for one window, a miss of the density alone, while
the count was right. "InuDriftLock: architecture and budgets", section Logic, sets lol on a wrong
count only ("any other count, 0 included, sets lol and clears lock"); lock needs all three.

**Fix.** lol only from a count outside 256 +- 1 while locked; a density or run miss clears lock
and the sequencer goes back to acquisition with the loop running; from acquisition only 64
windows in a row with a wrong count start a new search. slip and div_stopped still give lol
after 257 cycles; the hop case then kept its loop (its remaining miss is in
doc/notes/rtl-hop-stale-share.md).
