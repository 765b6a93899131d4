# TDC bench: it stops at tt and at ss

**Seen.** `signoff sim signoff/inudriftlock.toml tdc --corner tt` stopped at its first calibration
run (cal16, N = 16): "Transient solution failed", with every node of the deck at NaN, the supply
nodes too (2026-12-22). The same command from a copy of a98dab4 stopped at the same run with the
same log, so it does not come from bench/measure.py. At ss both trees ran N = 16 to its end (the
same cycle table byte for byte) and stopped at N = 24: "too few cycles of each bit inside tau to
fit the charges (5 with 0, 1 with 1)".

**Cause.** Not looked into here. The note on tau at the corners saw both kinds of stop at 25 kohm
(too few cycles of bit 0 at ff, no operating point for N = 24's calibration run at tt).

**Fix.** None yet. The TDC figures that rows read are the fit's (bench/tdc.py fit), which the loop
and model benches call and which ran at tt and ss. The bench `tdc` itself is read by no row.
