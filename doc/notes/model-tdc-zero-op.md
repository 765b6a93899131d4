# Model: the TDC's zero put the integrator at -30 V

**Seen.** The first model bench run with the TDC's fitted zero (tt, commit 39dfe97, 2026-12-21)
stopped at N = 16, 0 C: "the loop's equations fit the simulated steps only to 541.1% rms of the
step". The integral code fell one step every two cycles from the start and e grew past 90 ps. The
same deck with zero = 0 locked (code 363 to 364, e within 1 ps).

**Cause.** model/idl_loop.cir takes the zero as a steady current into the integrator (zero*fref
uA against 1 uA during a pulse). At the operating point that current has only Rint (1e12 ohm) to
flow through, so vint started at -zero*fref*1e6 V: -30 V for a zero of 0.12 ps, and every bit was 0
while it climbed back at about 40 mV a cycle.

**Fix.** `.ic v(vint)=0` in the deck: the integrator starts at its comparator's threshold, as the
transistor TDC's starts at vcm. The same 30 cycles by hand: vint within +-42 mV of 0 from the first
cycle, as with zero = 0.
