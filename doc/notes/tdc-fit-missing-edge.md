# TDC fit: a cycle without an edge dropped out of the fit

**Seen.** The test of the TDC's fit with one garbled cycle (tests/test_bench_figures.py, a cycle
whose e or charge is NaN among sixteen good ones) gave a gain and a zero instead of an error, on
the fit as it was at a98dab4 (`python3 tests/run.py`, 2026-12-22).

**Cause.** bench/tdc.py's transfer keeps the cycles with |e| at most 0.75 tau. A NaN e fails that
test, so the cycle left the fit without a word, and the fit went on with the rest. A NaN e comes
from a clock edge that the run did not have (no div edge near a ref edge). A NaN charge inside the
span went on into the least-squares fit.

**Fix.** The fit stops when a cycle has no finite e, or when a cycle inside the span has no finite
charge or tau. The PFD's pulse widths may still be missing in a cycle (they are filtered by name, as
before). Valid runs give the same figures, since every cycle there has its edges.

**Also met.** Moving the crossings into bench/measure.py, the tuning bench first imported the
module as `measure`, which its own function `measure` hid, and its first run stopped with an
AttributeError (signoff sim ... tune --corner tt, 2026-12-22). It now imports the function by name,
and a test runs every bench's edge finder on one clock.
