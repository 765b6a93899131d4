# Buffer: the operating point of a self-biased chain

**Seen (1).** The first idl_buf had equal fins in every stage (2/2, 4/4, 8/8, 12/12, tap 4/4). Its
DC solution puts the first stage at its own threshold (Rf closes the loop) and, with equal ratios,
every later stage and the load's BUFx12f_ASAP7_75t_R at theirs too: `.op` of the buffer alone gave
a = b = 0.337 V, out = 0.349 V. Fed from the bench's ring-like clock (tt, 0.7 V, 25 C, vr = 0.5 V,
5 GHz) with BUFx12f plus 5 fF on clk_out, the transient's operating point failed ("Transient op
failed, timestep too small", node voltages NaN) for four of five source impedances: kit inverters
INVx2 and INVx3 on vr, and 100 ohm and 10 kohm resistors from the pulse; only INVx1 converged.

**Cause.** A chain of high-gain stages all biased at their thresholds, ending in the kit's own
two-stage buffer, is a nearly singular DC problem; Newton's method with gmin and source stepping did
not find it.

**Fix.** Stage 2's PMOS has one fin more than its NMOS (5/4): its threshold sits about 15 mV above
stage 1's, so at DC c rests at 0.52 V, d and odiv at 0 V and out at 0.7 V, and only the first stage
sits at mid-rail. All five source impedances then converge. Stage 2 sees b's full-swing edges, so
the skew moves clk_out's duty by well under 1% (49.8% at 5 GHz in the divider bench).

**Seen (2), still open.** With idl_divider on odiv the combined operating point still fails for
some divider codes (tt, 0.7 V, 25 C, vr = 0.5 V, INVx2 source; code = N - 16): codes 1, 2, 4, 5, 6
fail and 0, 3, 7, 8 converge. The divider alone converges at every code with ck driven by a source,
a resistor or an inverter, and `.options` tried (rshunt = 1e12, gmin = 1e-10, more gmin and source
steps, KLU, noopiter) did not make it converge at every code. The divider bench therefore starts
each run with `uic` (power-up from 0 V) and measures after 3 ns plus two div periods; decks that
include the buffer and the divider (the loop) should start the same way or from `.ic` values.
