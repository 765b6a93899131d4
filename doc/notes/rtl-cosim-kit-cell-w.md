# rtl: the kit inverter copied by hand stopped the smoke deck

**Seen.** `bench/cosim_smoke.sp` with INVx2_ASAP7_75t_R copied from the kit's
`asap7sc7p5t_28_R.sp` and its devices renamed M to N: ngspice stopped before the transient with
`unknown parameter (w)` on `n.xd9.x1.nm0 ... nmos_rvt l=2e-08 w=8.1e-08 nfin=3`.

**Cause.** The kit's cells carry `W=8.1e-08` beside `nfin`; the BSIM-CMG OSDI model has no `w`
instance parameter. The cell is also an extracted one: its pins go through the subcircuits
`PM_INVx2_ASAP7_75t_R%A` and `PM_INVx2_ASAP7_75t_R%Y`, which must be copied with it.

**Fix.** For the run by hand, the copy holds the two PM_ subcircuits and the cell, with `M` renamed
to `N` and `W=...` removed from the four devices; the deck then ran to its end. In the project the
deck takes its kit cells from `$SIGNOFF_NETLIST`; that conversion was not run here.
