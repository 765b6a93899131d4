# Loop bench: the transistor run's hold near 18 ps is a standing frequency error, not a weak pump answer

**Seen.** In the loop bench's transistor runs (CI runs of fb5df79 and a50a664) e fell 1.7 to 3 ps
and then held near 16 to 18 ps where the model fell to 2 to 6 ps. Two readings fitted (the open
item loop-trans-pump): (a) the transistor ring answers the pump's charge with a third to two
fifths of the model's bp x e, or (b) the closed transistor run carries a standing frequency error
that the model lacks.

**Runs that tell them apart** (by hand, 2026-12-21, at ss from the decks of the last CI run,
commit a50a664: band 2, bp 0.1273, the pump's slope Ip 347.5 uA, fv 6.0 GHz):
- (a) A known charge, Ip x 20 ps (6.95 fC: a 347.5 uA pulse, 18 ps flat, 2 ps edges), into vr at
  16.29 ns, in the transistor idl_pll with the loop open at code 400, against the same deck
  without it: the ring's phase, from clk_out's edges, led by 13.45 mcycles 0.2 ns later and by
  13.2 to 13.9 mcycles up to 19 ns later (no lasting change of frequency): 2.24 ps of div, 0.88 of
  bp x 20 ps (2.55 ps). The settling deck's behavioural ring (its open-loop deck at code 389, the
  same charge at 18 ns): 13.57 mcycles, 0.888. The two rings answer a charge alike; the 12% short
  is the share that the sources' output conductance takes (the open item pump-ip-share).
- (b) The same transistor deck, loop open, code held at 400 for 12 cycles: the ring settles at
  -410 ppm from N x fref (-1.6 ps a reference cycle) after slowing for six cycles
  (doc/notes/loop-trans-ring-start.md); in the closed run (code 398 to 400) the ring between
  the pump's pulses ran -466 to -475 ppm, and the pulses made it up at e = 18 ps: 0.88 x bp x 18
  ps = 2.0 ps a cycle, the deficit plus the 0.3 ps of the slower code.

**Cause.** Reading (b): the transistor run started about five codes below the transistor ring's
lock (its start code is the behavioural settling run's, and the ring was measured for the
behavioural fit inside its start drift), so the proportional path held the error that balances
it. Reading (a) is not so: the ring takes a pump-sized charge as the behavioural ring does.

**Fix.** In the loop bench (doc/notes/loop-trans-ring-start.md): the PFD after the drift, and
the model's ring at the transistor run's own open-loop frequency at its code. The 12% share of a
pulse that does not reach the ring (both decks) stays an open item (pump-ip-share); the model
takes bp from the pump's fit into a held vr.
