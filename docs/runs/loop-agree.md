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

Best figure: 27.4% (ff, attempt 2); in the CI run of fb5df79 29.4 to 68.0%. Not met at any corner.

What the runs show (read from the printed e of both runs in each log):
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
