# rtl: a stop during the band search left the search running

**Seen.** Logic bench, case stop_in_search (a start at N = 20, a stop 50,000 cycles into the
search, N = 24 written, a new start), the RTL in Verilator around the loop model, with
idl_band_search not told of the stop (a copy in a work folder, 2026-12-20): band 9 chosen where the
nearest band at N = 24 is band 4, and no lock (3 failures).

**Cause.** The stop returned idl_seq to IDLE but idl_band_search ran on, and it takes a start only
from its idle state. The new start was ignored; the sequencer then took the old search's result,
counted partly at N = 20 and partly at N = 24.

**Fix.** idl_band_search has an abort input, high whenever the sequencer is not in SEARCH: the
search drops back to idle at once (the share table keeps what was written). With it the same case
passes: band 4 chosen, lock after 157,392 cycles.
