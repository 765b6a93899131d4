# Flow: the integral filter's enables held to the search clock

**Seen.** In the first run of the flow (2026-12-22, flow/idl_ctrl.tcl at the branch's first
constraints, stopped by hand in clock tree synthesis), the worst setup slack at the slow corner
after placement was -2.59 ns (openroad on 3_place.odb with the slow Liberty and the placement's
parasitic estimate). The path ran from u_sync_en.q[1] (CTRL's gear enable after its two flops on
div) through the integral filter's adder and multiplier into u_int.acc[1], 4.05 ns against div's
1.5 ns. The filter's own paths were held to the lock period of 3.6 ns and missed it by 0.63 ns.

**Cause.** The constraint that gives the integral filter the lock period named only the cells of
idl_integral. Its enables' synchroniser (u_sync_en) is reset by the filter's own reset
(int_rst_n), so it too is held while the band search runs div at up to 0.60 GHz, but its paths
into the filter were left at div's 1.5 ns. The flow's repair then chased a path that never has to
run at the search rate.

**Fix.** The lock period now covers every path from the filter's domain (idl_integral and the
synchroniser's second stage) into the filter. ABC was also given 3.6 ns (ABC_CLOCK_PERIOD_IN_PS)
instead of the first clock's 4 ns, which left the netlist as it was (25,661 cells, 3,034 um2 in
both). The next run met the enables' paths and is recorded in the note on the filter's paths in
RVT cells.
