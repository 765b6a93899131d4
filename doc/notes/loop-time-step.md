# Loop bench: the largest time step on ASAP7

**Seen.** The loop bench's first settling decks (transistor PFD, pump, TDC, DAC and bias with the
behavioural ring) stopped a few hundred picoseconds in with "Timestep too small ... trouble with
node xpfd.xu0" (a node between two stacked PMOS of idl_pfd's flop). A deck of idl_pfd and
idl_pump alone, with pen rising at 1.2 ns and ref and div 50 ps apart, showed the same: it ran
to its end with a largest step of 1 ps and 2 ps, and stopped at the first edge with 4 ps and 8 ps
(and with 4 ps on a kit inverter's internal node once pen came through two INVx2). gmin, itl4,
xmu, abstol, rshunt, cshunt and gear did not change it (runs by hand, tt, 25 C).

**Cause.** A large step that lands on a fast edge: BSIM-CMG's OSDI model in ngspice does not
converge there at any smaller step, so the step shrinks to nothing. The tool notes' "ASAP7 may
need a step of 1 ps or less" is this.

**Fix.** Every loop deck takes a largest step of 2 ps (`MAX_STEP` in the loop bench), which also
bounds the settling run's length: 200 reference cycles from a 60 ps initial error (1.5 tau, so the
TDC starts saturated), where the equations and the behavioural loop settle in about 100.

**Changed (review of the first loop, L7).** The 2 ps step everywhere made the settling run cost
about 23 s of CPU a reference cycle. The settling run's decks (ring and divider behavioural) now
take `.options method=trap chgtol=1e-17` and a 20 ps largest step (the tool notes' entry on the
time step: with chgtol at a tenth of a 0.15 fF net's charge at VDD the step shrinks at each edge by
itself). The transistor idl_pll's decks keep the default chgtol and 2 ps: there the ring switches
all the time, so chgtol at node scale shrinks every step (at tt, 3.5 reference cycles with a 4 ps
largest step and chgtol 1e-17 had not ended after 308 s of CPU, more than the 2 ps run's whole
cost), and a 4 ps step without it moved the first divided edge 4 ps (0.14% in frequency) from the
2 ps run's in the same deck (6 ns, tt, by hand: 91 s against 129 s of CPU). The pump's charge runs
(bench/pump_fit.py) take chgtol 1e-17 and a 10 ps step: slope 355 against 361 uA and Q0 27.61
against 27.64 fC at the 1 ps step, 48 s against 259 s of CPU (tt, by hand).

**Still open at the fast corner (before the change above).** The settling run at ff (0.735 V, 0 C, N = 16, band 29) stopped
at 46.0 ns with "timestep too small ... cause unrecorded" at the 2 ps step as well (signoff sim,
loop bench, 2026-12-20); the loop rows at ff stay open (signoff/pending, `lock`).
