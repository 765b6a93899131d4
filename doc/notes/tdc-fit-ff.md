# TDC fit(): "timestep too small" at ff

**Seen.** bench/tdc.py fit() (div from a source through kit inverters, gear with maxord = 2,
chgtol = 1e-16 C) stopped at ff at 16.2113 ns with "timestep too small, trouble with node refr"
(the first kit inverter's input), at a 10 ps and at a 5 ps largest step (doc/runs/tdc.md). Hand
runs of the same deck on 2026-12-21 (the committed cells, the model bench's headers):
- tt, chgtol 1e-16, 20 ps: stopped at 56.187 ns; trap with chgtol 1e-17, 20 ps: stopped at
  28.211 ns; both at the smallest step ngspice allows (2.5e-23 s), both naming refr;
- the first failure, 16.2113 ns at ff, is in the cycle whose later edge is at 16.011 ns.
Every stop falls 180 to 210 ps after its cycle's later edge: where the comparator is clocked
(cmpclk rises about 180 ps after the later edge) and regenerates. refr only carries the largest
error when Newton gives up, as in item 4 of the convergence note.

**Cause.** chgtol = 1e-16 C is about the charge of a 0.15 fF node's whole swing (0.15 fF x 0.7 V),
so the truncation-error test never cuts the step: the step reaches the comparator's regeneration at
its largest, and Newton does not converge there at any shorter step. Why it fails at every
shorter step after that was not traced; which settings stop and which run was measured. Whether a
deck stops depends on where vint sits when the comparator fires, so it came and went with the
corner and the cells (at ff with the cells of today, the same 5 ps deck ran: 144 s of CPU).

**Fix.** fit()'s own options: gear (maxord 2) with chgtol = 1e-17 C, a tenth of such a node's
charge (the tool notes on the time step), so the step shrinks at each edge by itself; the
largest step can then be 50 ps (nothing moves between the edges). Hand runs, gear 1e-17, 2026-12-21:

| deck | largest step | result | time points | CPU |
|---|---|---|---|---|
| tt, six points twice | 20 ps | ran | 12,590 | 123 s |
| tt, six points twice | 50 ps | ran | 11,148 | 118 s |
| ff, six points twice | 50 ps | ran | 11,049 | 116 s |
| ff, the cells of the first failure (idl_tdc, idl_tdc_cp and idl_bias of commit 2c97116) | 50 ps | ran | 10,925 | 131 s |
| tt, four points twice (fit() as committed) | 50 ps | ran | 8,564 | 98 s |

trap at 1e-17 stopped (above), so gear stays.

**Seen again, and the fix completed.** The first model bench run at ss with this form (commit
4ccaefc, 2026-12-21) stopped in the fit at 0 C (ss, 0.665 V): "timestep too small" at 4.232 ns,
232 ps after the first cycle's edges, naming refr again: the comparator firing once more. The same
deck at a 10 ps largest step ran (73 s of CPU, 10,702 time points). So chgtol at node scale
made the stop rarer, not impossible, and a smaller largest step is what else helps. fit() now
runs its deck at 50 ps and, only after a "timestep too small", again at 10 ps (FIT_STEPS; the
first run's log is kept beside it, and the model bench prints the step that ran); a run that
stops at 10 ps, or stops in any other way, still fails the bench. At tt 20 and 50 ps gave the same
transfer to 0.03% (above), so the step that ran does not move the figures. The bench's own sweep with the real divider keeps
its options (chgtol 1e-16, 10 ps; the divider at 4 to 6 GHz holds the step near 2 ps anyway).
