# TDC bench: the calibration run at N = 16 fails at tt

**Seen.** `signoff sim signoff/inudriftlock.toml tdc --corner tt` stopped at its first calibration
run (cal16, N = 16): "Transient solution failed", with every node of the deck at NaN, the supply
nodes too (2026-12-22). The same command from a copy of a98dab4 stopped at the same run with the
same log, so it does not come from bench/measure.py.

**Cause.** Not looked into here. The note on tau at the corners saw the calibration run at N = 24
fail at tt in another way (no operating point), with the delay's resistor at 25 kohm.

**Fix.** None yet. The TDC figures that rows read are the fit's (bench/tdc.py fit), which the loop
and model benches call and which ran at tt and ss. The bench `tdc` itself is read by no row.
