# TDC mux: the two data paths differed by 3.1 ps

**Seen.** First cut of `idl_mux2` (AOI22 and an inverter; the pull-up network `(a' | sb')` in
series with `(b' | s')`, one shared inner node). A hand deck at tt (0.7 V, 25 C, kit INVx2 drivers,
each mux output loaded by a second mux) measured the rising edge from `a` (s = 0) and from `b`
(s = 1): the `b` path was 3.13 ps slower (falling edges 2.40 ps). The plan asks for <= 1 ps.

**Cause.** With s = 1 the select device `sb'` of the z-side pair is on, so the inner node of the
pull-up hangs on z and has to be discharged with it when `b` rises; with s = 0 the rail-side pair
holds the inner node at VDD and z alone falls. The two data inputs saw different capacitance.

**Fix.** The pull-up is built twice at half width with the pairs' order swapped (each data input is
on the z side in one copy and on the rail side in the other). Same deck: skew 0.013 ps rising,
0.016 ps falling.
