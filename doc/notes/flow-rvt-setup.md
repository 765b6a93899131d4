# Flow: the integral filter's paths miss 3.6 ns at the slow corner in RVT cells

**Seen.** In the second run of the flow (2026-12-22, `make flow` with the integral filter's whole
domain at the lock period, RVT cells only), the timing repair after clock tree synthesis began
at a worst setup slack of -672 ps over 33 endpoints and stood at -521 ps after 160 of its
iterations, every endpoint in u_int.acc (the accumulator). The run was stopped there by hand, so
it has no routed figures.

**Cause.** The accumulator's next value passes the share multiplier (16 by 26 bits, carry-save
rows of full adders and a ripple tail) and two adders in one cycle. At the slow corner with the
5% derate that chain takes about 4.1 ns in RVT cells after placement. Sizing and buffering
cannot shorten the adder chains by a sixth.

**Fix.** The flow may now take LVT cells as well (ASAP7_USE_VT = RVT LVT), so that the repair can
swap the cells of the long paths. The LVT cells have the same functions and footprints, and their
Liberty is read at both corners. Pipelining the multiplier in the RTL, the other way, was not
tried.
