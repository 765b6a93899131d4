# Run record: the `agree` row, attempts by corner

The row: the model's phase-step response against the loop bench's two runs, the larger of the two
peak differences as a share of the initial error, at most 20% (model against schematic). Each
attempt is a change to the decks' start or to the model's start, with its loop bench run; the runs
are recorded in full in docs/runs/loop-tt.md, loop-ss.md, loop-ff.md and ci.md.

| attempt | change | tt | ss | ff |
|---|---|---|---|---|
| 1 | first comparison (commit 7ee376b, by hand; second CI run of 8ac3925) | 103.0% | start check failed (model's first e 11.1 ps for 10 ps) | start check failed (11.2 ps) |
| 2 | DAC, vr and the TDC gate's latches set in the operating point; div placed from the open-loop run's first edge; the model's ring drift taken out before its first compared edge (8cf7263 to 97d0f81, branch runs) | 76.4% (settling run 29.3%, transistor run 76.4%) | 65.7% (8cf7263) | 27.4% (settling run 27.4%, transistor run 23.3%) |
| 3 | latches set through qb, 10 ps step in the settling decks, start retry (46e2836, fffe25d, branch runs) | 30.2% (transistor run started at -378 ps) | 59.5% (settling run 11.8%) | 29.2% (settling run 29.2%, transistor run 23.6%) |
| 4 | the above merged with the bias's gate filters and the TDC pump's DN sink on vcm (CI run of fb5df79) | 37.7% (settling run 37.7%; transistor run 28.3% from -378 ps) | 68.0% (settling run 12.4%, transistor run 68.0%) | 29.4% (settling run 24.4%, transistor run 29.4%) |
| 5 | the transistor decks' divider from a stated state (both decks), the PFD after 7 open cycles, the model compared with the transistor run from that run's own open-loop ring at its code (b271d6b at ss; be0d02f at tt and ff; branch runs) | 36.8% (settling run 36.8%, transistor run 25.5% from +22.1 ps) | 20.5% (settling run 12.4%, transistor run 20.5% from +20.7 ps) | 24.4% (settling run 24.4%, transistor run 19.8% from +28.2 ps) |

Best figure: 20.5% (ss, attempt 5, commit b271d6b); at tt and ff in attempt 5 36.8% and 24.4%, both
from the settling run. Not met at any corner.

## Attempt 5 at agree (2026-12-21, branch h-agree)

Change (docs/notes/loop-trans-div-start.md, loop-trans-ring-start.md, loop-trans-pump.md):
- both transistor decks set the divider's every cell from a stated state in the operating point
  (q and m low); the open-loop run checks it started so. At tt the transistor run had started at
  e = -378 ps (the CI run of a50a664): it started at +22.1 ps; ss +20.7 ps, ff +28.2 ps;
- the PFD and the logic start after 7 cycles with the loop open (was 2): the transistor ring slows
  for about six cycles after its start (the band bank's floating plates), inside the compared
  cycles before;
- the model compared with the transistor run takes the ring's frequency from that run's last open
  cycle at its own start code (it took the open-loop run's at the fitted code, measured inside that
  drift, moved by the tuning deck's step per code). The run's start code was then -0.31 (tt), +2.53
  (ss) and +0.93 (ff) codes from its ring's lock (`trans_standing_codes`).

Runs: `signoff sim signoff/inudriftlock.toml loop --corner CORNER --out build/h-loop-CORNER`,
recorded in docs/runs/loop-tt.md, loop-ss.md and loop-ff.md (Fourth pass). cpu_seconds 2,901
(tt), 2,404 (ss), 3,104 (ff), on a machine loaded by up to five more loop benches (the settling
runs alone took 1.15 to 1.7 times their CI time). The change's own cost is five transistor
cycles a corner: about 270 s of CPU a corner at the CI run's rate (53 to 58 s a cycle there),
about 800 s for the three corners; it was not measured on an unloaded machine.

Figures (model against schematic): transistor run 25.5% (tt), 20.5% (ss), 19.8% (ff), from 28.3,
68.0 and 29.4% in the CI run of a50a664; settling run 36.8% (tt), 12.4% (ss), 24.4% (ff), as
before (that comparison was not changed). Why short:
- the transistor runs fall every cycle now, at 0.6 to 0.8 of the model's rate in their first
  cycles where the start code is within a code of lock (tt, ff): the model's pump is bp x e
  with bp from the pump's slope at +-4 ps, and at 10 to 28 ps the pump's charge is below that
  line (docs/notes/loop-pump-slope.md); 12% of a charge into vr does not reach either ring
  (pump-ip-share; measured at ss, docs/notes/loop-trans-pump.md);
- the settling runs: the model settles to -2.5 ps (tt) and -1.9 ps (ff) where the runs settle
  to +1.2 and +0.4 ps (unchanged from attempt 4).

What the runs of attempts 1 to 4 showed (read from the printed e of both runs in each log):
- The settling runs and the model now start alike (the start check passes at every corner) and
  differ mostly in their last cycles: the model settles to -1.2 to -3.3 ps where the settling runs
  settle to 0.2 to 0.9 ps (docs/notes/agree-start-code.md).
- The transistor runs fall 1.7 to 3 ps in their first cycles and then hold near 16 to 18 ps, where
  the model falls to 2 to 6 ps. Two readings fit this and are not yet told apart: the transistor
  ring answers the pump's pulses with a third to two fifths of the model's bp x e (signoff/pending,
  loop-trans-pump), or the closed transistor run carries a standing frequency error the model
  lacks (a hold at 17 ps with bp about 0.13 balances about 2.2 ps a cycle, about 550 ppm, five to six
  codes). A run that tells them apart: a pulse of charge into vr against the ring's phase, on the
  transistor and the behavioural ring, and the transistor run continued past ten cycles.
- At tt the transistor run's first e depends on the state in which the divider's cells start
  (loop-trans-div-start): -378 ps in attempts 3 and 4, +20 ps as placed in attempt 2.
