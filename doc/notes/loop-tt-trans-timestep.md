# Loop bench: the transistor run at tt stopped with doubled wire loads

**Seen.** With every wire load doubled (`make wire2`), the loop bench's closed-loop transistor run
at tt (the whole idl_pll, trap, ngspice's default chgtol, 2 ps largest step, 48 ns) stopped with
"Timestep too small ... cause unrecorded" at 32.38 ns at commit 3fb5fb3 and at 28.39 ns at
42d0b10. The bench exited 1, so the loop's rows had no figure at tt. The settling run and the
open-loop transistor run had run to their ends, and at ss and ff the bench locked.

**Cause.** The one seen at ff with the wire loads as estimated (doc/notes/loop-ff-trans-timestep.md):
a 2 ps trap step that spans a regenerative edge (the PFD's or the TDC's latches) and settles
inside one step, where BSIM-CMG's Newton does not converge at any smaller step. The slower edges
of the doubled loads bring tt into that case.

**Fix.** tt takes gear of order 2 for both of its transistor runs (bench/loop_decks.py,
PLL_METHOD), as ff does, so the behavioural ring is still fitted to the numerics of the run that it
is compared with. By hand, the failing deck of 42d0b10 with only the method changed ran to its
end (48 ns, 24,231 points, 673 s of CPU, 2026-12-22). The figures at tt with the loads as
estimated are those of the CI run that follows the change (doc/runs/ci.md).
