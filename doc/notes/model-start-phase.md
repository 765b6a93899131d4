# Model: the phase moved before the first edge

**Seen.** The model's phase step (idl_loopmodel.phase_step, the loop bench's form of fit: tt,
band 10, code 366, 5.0 GHz, N = 20; run by hand, 2026-12-20) started 2.46 ps off the stated e0
(+10 ps gave 12.46 ps at the first reference edge), and 1.21 ps off with e0 = 0 and the divider's
output resistance cut from 1 kohm to 200 ohm (as the reference's).

**Cause.** Two things. The divider's 1 kohm into 2 fF delayed div by about 1.4 ps more than ref's
200 ohm delayed ref. And the DAC's bits come from the d_cosim block and its dac_bridge, which
settle to the preset code only about 20 ps after t = 0; until then the DAC gives no current, vr
sags (about 30 ps to recover through the ring's 58 ohm and 500 fF) and the ring runs slow, so its
phase had fallen about 1 ps behind by the first edge.

**Fix.** The divider drives through 200 ohm (rout), as the reference does; the phase integrator
counts from tstart = 200 ps on (a smooth step of the integrand), when the deck's digital outputs
have their first values. From e0 = 0 the first edges read 0.00 ps; from +10 ps, 9.94 ps.
