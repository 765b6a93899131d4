# Tuning bench: ASAP7 runs stopped at a largest step above 3 ps

**Seen.** The batched tuning run with a largest step of a fortieth of the fastest cycle (6.2 ps at
bands 24 to 31, tt 0 C) stopped at 0.37 ns with "timestep too small" at I0's gate vb0; with
`.options method=trap chgtol=1e-17` it stopped at 10.7 ns (at the ammeter node vr_s), after the
code step from 0 to 1023. With a 3 ps largest step the same deck ran to its end. The first bench
had seen the same at ff, band 20, 3.3 ps.

**Cause.** Not isolated: the BSIM-CMG devices (the ring's 630-fin PMOS, I0's source) fail to
converge when a step spans one of the ring's edges; chgtol at node scale, which shrinks the step
at edges in the loop's decks, does not shrink it enough here, where some node switches at every
instant (in a ring there is always an edge; the step with chgtol = 1e-17 at 10 ps gave the same
time points and CPU time as a fixed 2 ps step, 220 s against 214 s for four points).

**Fix.** The largest step is the smaller of a fortieth of the run's fastest cycle and 2.5 ps; the
cost is cut instead by the continuous runs (one operating point for eight bands), fewer cycles a
point (2 to settle, at least 4 counted) and the bits' source impedance as resistors. Every run is
checked to reach its stop time.
