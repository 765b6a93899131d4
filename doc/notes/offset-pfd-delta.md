# PFD and pump: Delta's 3 sigma is two to three times its budget line

**Seen.** With the PFD and the pump in the offset bench (same seeds and law as the TDC, kp = 10,
nu = 4, vr held at 0.6 VDD; doc/runs/offset.md), the PFD and pump's own zero spreads by a sigma of
2.8 to 3.5 ps, and Delta = TDC zero - PFD zero reaches 10.4 to 17.2 ps at 3 sigma (|mean| + 3 sigma)
at ff, tt and ss, against the budget line of 6 ps ("InuDriftLock: architecture and budgets",
section Budgets; the spur's line, not a specification row). The nominal circuit's Delta is 0.9 to
3.7 ps (TDC +0.1 to +1.2 ps, PFD -0.7 to -2.5 ps).

**Cause.** The spread is the pump's UP less DN and the PFD's two paths, not the TDC: Delta's sigma
(3.3 to 4.8 ps) is larger than the PFD's (2.8 to 3.5 ps), and the TDC's zero is 1.4 to 2.9 ps. The
bench's device list (correlation of each draw with the seeds' zeros; a diagnosis, with r near 0.5
arising by chance among 140 devices) names the same devices at every corner: the pump's amplifier
(npa4) and replica sink (nnrp), its kp0 gate switch (ntn0n), its UP switch (npswb), and the PFD's
keeper (nknu), transmission gate (ntnu) and clock stack (nnu2), each 1.1 to 1.9 ps a sigma. This
is the design review of the second loop's M3 (UP and DN differ by a fifth of Ip under mismatch; its
estimate was a Delta near 12 ps) seen through the zero.

**Fix (not in this branch: idl_pump and idl_pfd belong to their own owners).** The pump's replica
and amplifier sized for the law (M3's fix: UP less DN at most 5% of Ip at 3 sigma), and the PFD's
devices on the two paths (clock stacks, keepers, output transmission gates, 1 to 3 fins today)
sized for matching. The bench prints pfd_zero_3sigma_ps and delta_3sigma_ps at every corner, so
the fix can be shown there; no row reads them yet.
