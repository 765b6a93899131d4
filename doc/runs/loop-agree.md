# Run record: the `agree` row, attempts by corner

The row: the model's phase-step response against the loop bench's two runs, the larger of the two
peak differences as a share of the initial error, at most 20% (model against schematic). Each
attempt is a change to the decks' start or to the model's start, with its loop bench run; the runs
are recorded in full in doc/runs/loop-tt.md, loop-ss.md, loop-ff.md and ci.md.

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

Change (doc/notes/loop-trans-div-start.md, loop-trans-ring-start.md, loop-trans-pump.md):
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
recorded in doc/runs/loop-tt.md, loop-ss.md and loop-ff.md (Fourth pass). cpu_seconds 2,901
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
  line (doc/notes/loop-pump-slope.md); 12% of a charge into vr does not reach either ring
  (pump-ip-share; measured at ss, doc/notes/loop-trans-pump.md);
- the settling runs: the model settles to -2.5 ps (tt) and -1.9 ps (ff) where the runs settle
  to +1.2 and +0.4 ps (unchanged from attempt 4).

What the runs of attempts 1 to 4 showed (read from the printed e of both runs in each log):
- The settling runs and the model now start alike (the start check passes at every corner) and
  differ mostly in their last cycles: the model settles to -1.2 to -3.3 ps where the settling runs
  settle to 0.2 to 0.9 ps (doc/notes/agree-start-code.md).
- The transistor runs fall 1.7 to 3 ps in their first cycles and then hold near 16 to 18 ps, where
  the model falls to 2 to 6 ps. Two readings fit this and are not yet told apart: the transistor
  ring answers the pump's pulses with a third to two fifths of the model's bp x e (signoff/pending,
  loop-trans-pump), or the closed transistor run carries a standing frequency error the model
  lacks (a hold at 17 ps with bp about 0.13 balances about 2.2 ps a cycle, about 550 ppm, five to six
  codes). A run that tells them apart: a pulse of charge into vr against the ring's phase, on the
  transistor and the behavioural ring, and the transistor run continued past ten cycles.
- At tt the transistor run's first e depends on the state in which the divider's cells start
  (loop-trans-div-start): -378 ps in attempts 3 and 4, +20 ps as placed in attempt 2.

## Attempt 6 at agree: attempt 5 with the TDC's fitted gain and zero (the merged tree)

Change: none of its own. The loop bench of attempt 5 (the divider's stated start, the PFD after 7
open cycles, the model at the transistor run's own open-loop frequency; branch h-agree at be0d02f)
merged with the TDC's fitted gain and zero in the loop's design (branch h-tdc at ae2ba0d: tau =
1/(2 gain) of the TDC's own fit, its zero into the design; Ki 2^-1 at every corner). Run on the
merge c75360d (its bench, model and circuit files are those of main's 29de03d but for
bench/tune.py's retry of a failed operating point, which none of these runs took, and
bench/loop_ratios.py), 2026-12-21, 11:45 to 12:42 UTC, the three corners side by side on a
machine loaded by 4 to 7 other ngspice runs:

    signoff sim signoff/inudriftlock.toml loop --corner tt --out build/i-loop-tt   (and ss, ff)

| | tt | ss | ff |
|---|---|---|---|
| locked (settling run, transistor run) | 1 (1, 1) | 1 (1, 1) | 1 (1, 1) |
| TDC: gain against 1/(2 tau); the loop's tau | -6.3%; 40.7 ps | -1.1%; 51.2 ps | -10.3%; 34.5 ps |
| design (equations) | kp 1, Ki 2^-1, zeta 1.031, 7.27 MHz, 1.29 dB | kp 1, Ki 2^-1, zeta 1.121, 6.42 MHz, 1.11 dB | kp 2, Ki 2^-1, zeta 1.047, 8.11 MHz, 1.27 dB |
| static error; delta; spur | 0.37 ps; +0.82 ps; -57.1 dBc | 0.54 ps; -0.93 ps; -58.6 dBc | 0.36 ps; -0.58 ps; -70.9 dBc |
| transistor run: first e; its ring from lock (codes) | +21.9 ps; -1.44 | +17.4 ps; +0.52 | +28.0 ps; -0.05 |
| agree: settling run (32 cycles) | 35.2% | 11.7% | 24.7% |
| agree: transistor run (10 cycles) | 27.0% | 14.0% | 12.2% |
| **agree_pct** (the larger) | **35.2%** | **14.0%** (met) | **24.7%** |
| power | 1.67 mW | 1.52 mW | 1.88 mW |
| cpu_seconds (settling run, transistor run) | 2,877 (666, 1,209) | 2,741 (593, 1,222) | 2,961 (663, 1,202) |

Figures: model against schematic. Met at ss (13.98%, the first corner to meet the row); short at
tt and ff, where the settling run's comparison is now the larger: the model settles to -2.5 ps
(tt) where the run settles to +0.2 ps, and its largest difference comes at cycles 13 to 15, as in
attempts 4 and 5 (the model's start about 1.4 codes fast at tt: the pump's Q0 and the DAC's step,
attempt 5). The transistor runs now fall every cycle and agree within 12 to 27%.

CPU: the same fits' decks took up to twice their CPU in the CI run of a50a664 on this load (the
pump's charge fit at tt, 38 s against 17 s), so these totals overstate what CI spends; the CI run
of this tree is the measure (doc/runs/ci.md).
