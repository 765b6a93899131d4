# Cold start with the whole logic (bench start)

Bench `start` of bench/sweeps.toml (`make start`, model/idl_ramp.py) runs the model's loop with
idl_ctrl in d_cosim (model/idl_loop_ctrl.cir) from reset: the bring-up writes over the register
bus (C0, N, KI, KP and TWAIT while stopped, then CTRL = 0b1111), the band search, acquisition and
lock, at N = 16, 20 and 24 and the corner's own temperature. The ring, pump and TDC are fitted to
the schematic at that temperature. After lock the bench reads STATUS, BSEL, CSTART, N, KP and every
share back over the bus, and compares the shares that the search recorded for the boundaries of
its band +-2 with the fitted ring's own (worked out from the ring's laws at the search's codes
cA = 128 and cB = 896, as the search measures them). The model's bias is ideal, so TWAIT is
written as 256 cycles.

Runs: `make start` on a clean clone of 49f5dcd (the logic's ref clock a quarter period after ref,
doc/notes/model-cosim-ref-edges.md; the deck's records as ngspice's event table; the search's
largest step 500 ps), the three corners side by side with the ramp benches (nine ngspice processes
on eight cores), 2026-12-23 06:09 to 06:17 UTC. Model, fitted to the schematic's runs.

| corner, temperature | N | kp, Ki | band chosen (the law's nearest at mid code) | start code (the law's code at lock) | cycles from CTRL's write to lock | from pen to lock | worst share against the ring's own |
|---|---|---|---|---|---|---|---|
| tt, 25 C | 16 | 2, 2^-1 | 16 (16) | 518 (516.4) | 158,346 | 1,282 | 0.99% |
| tt, 25 C | 20 | 2, 2^-1 | 9 (9) | 335 (333.7) | 159,370 | 2,306 | 0.82% |
| tt, 25 C | 24 | 1, 2^-2 | 5 (5) | 485 (482.6) | 159,370 | 2,306 | 0.65% |
| ss, 105 C | 16 | 2, 2^-1 | 11 (11) | 430 (427.9) | 159,882 | 2,818 | 0.95% |
| ss, 105 C | 20 | 2, 2^-1 | 6 (6) | 630 (626.9) | 158,602 | 1,538 | 0.61% |
| ss, 105 C | 24 | 1, 2^-1 | 2 (2) | 417 (415.2) | 158,346 | 1,282 | 0.35% |
| ff, 0 C | 16 | 1, 2^-2 | 23 (23) | 557 (555.2) | 158,602 | 1,538 | 1.24% |
| ff, 0 C | 20 | 2, 2^-1 | 15 (15) | 649 (647.6) | 158,858 | 1,794 | 1.11% |
| ff, 0 C | 24 | 1, 2^-2 | 9 (9) | 527 (525.1) | 157,578 | 514 | 1.06% |

- Every run locked with STATUS 0x31 (lock, state LOCK), read back N and KP as written, and raised
  neither lol nor cal_fail. C0 was written as I0/Ilsb of the corner's fit (7,218, 7,650, 6,894).
- The search takes 157,064 cycles from CTRL's write at every corner and channel (19 counts of
  8,224 cycles and its arithmetic), 0.63 ms; lock follows 514 to 2,818 cycles later, on the lock
  detector's 256-cycle windows.
- The search chose the band that the fitted law gives at mid code every time, and its start code
  lies 1.3 to 3.1 codes above the law's code at lock.
- The recorded shares lie within 1.24% of the ring's own. Q_DN reads 0.1 to 1.0% low and Q_UP 0.1
  to 1.2% high at every boundary. This bias has not been traced (the search's straight lines
  through two counts on a ring whose frequency is not linear in its current are one candidate);
  1% of a share of 3 to 5% is 2 to 4 codes on a hop.
- CPU: 90 to 99 s for the fits at one temperature and 105 to 122 s a run (166,063 cycles), 426 to
  440 s a corner on a loaded machine (467 to 470 s at 386a713, with the analog bridges).

Earlier runs, with the logic's ref clock on ref itself: at 386a713 (reads 4,000 cycles after the
search) the same bands, start codes within a code of these, lock 1,026 to 3,074 cycles after pen
and every share within 1.1%; at 87af7db (reads 8,000 cycles after) the same, but at tt, N = 24,
boundary 5's Q_UP read 4327 and boundary 6's 4069 (the ring's own 4093 and 3904): those reads came
in ref cycles that d_cosim had dropped from the logic (doc/notes/model-cosim-ref-edges.md).

- The first runs of this bench (by hand at tt, before 386a713, with the logic of 7c4a690) found the drift-rate
  path holding the loop in a cycle at N = 24 (doc/notes/rtl-rate-acquisition.md); the runs above
  have its fix.
