# Loop bench: the transistor run at ff stopped with "timestep too small"

**Seen.** In the second CI run (commit 8ac3925) the loop bench's transistor run at ff (the whole
idl_pll, trap, ngspice's default chgtol, 2 ps largest step; 0.735 V, 0 C, N = 16) stopped at
22.93 ns with "Timestep too small ... cause unrecorded", 100 ps after a reference edge (ref rose at
22.83 ns), and the bench exited 1 on it. Its open-loop run (same deck, pen low) had run to its end.

**Cause.** A step that spans a regenerative edge: with the default chgtol the truncation error
never limits the step (the tool notes' entry on the time step), so the step stays at 2 ps through
the PFD's and the TDC's edges, and at the fast, cold corner one of them (the comparator or the
gate's latches, about 100 ps after the later clock edge) settles inside one step, where BSIM-CMG's
Newton does not converge at any smaller step. The divider's decks stopped the same way at ff, 0 C
(doc/notes/div-channels-ff-timestep.md). chgtol at node scale would fix it but makes the
transistor deck several times slower (the ring switches all the time: at tt a 4 ps step with
chgtol 1e-16 ran 3.6 ns of the open-loop deck in 150 s of CPU, against 14 ns in 170 s without).

**Fix.** At ff both transistor runs of the loop bench (open loop and closed) take `method=gear
maxord=2` at the same 2 ps step (bench/loop_decks.py, PLL_METHOD), so the behavioural ring is fitted
to the same numerics as the run it is compared with. By hand, the CI's failing deck with only the
method changed ran to its end (48 ns, 24,365 points, 807 s of CPU). Against the trap run's first six
cycles (before its stop) the gear run's e was 2.1 to 8.2 ps larger and growing by about 1.5 ps a
cycle: the ring about 0.03% slower under gear (clk_out's period 250.034 ps against 249.963 ps over
18 to 22 ns), the same order as a 3 ps trap step at tt (0.02%). gear at a 4 ps step stopped at
3.4 ns at ff, and trap at 4 ps at 22 ps, so 2 ps stays.
