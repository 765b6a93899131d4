# Run record: CI (`.ci/run` on a clean clone)

Each run: `git clone` of the project into a fresh folder with a copy of the shared documents beside
it (no write bits), then `bash .ci/run` with an empty HOME and CI=true, timed by `time`, on this
project's 8-core machine. `.ci/run` prints, after signoff's verdict, the summed cpu_seconds of
every bench run and the shell's own account of its children's CPU.

## Second loop, first run: commit d53faf9 (2026-12-21, 01:28 to 02:31 UTC)

The machine was also running one loop bench and one offset bench of the same design by hand for
part of the time.

- Wall time 63 min 12 s; CPU of everything the script ran (user + system): 282 min 16 s + 55 s.
- Summed cpu_seconds of the benches: 14,814 s (4.11 h) over 17 bench runs, without the model
  bench at its three corners and the tuning bench at tt, 0 C, which printed none (below).
- Verdict: SIGNOFF FAIL. Failed and not on the open items' list:
  - the tuning bench at tt, 0 C: its vbp check found no operating point (the TDC's latches at a
    metastable balance; doc/notes/tune-vbp-check-op.md), so fmin, fmax and band_overlap had no
    value there; mended in ff67d57 (a .nodeset on the TDC's rest state; the bench at tt by hand
    then: both temperatures met, 508 and 515 s of CPU);
  - the model bench at every corner: it stopped at its start on names that the loop bench's
    rework had moved (`pump_nu`, `pump_slope`); mended in eb3f89e and run by hand at the three
    corners (doc/runs/model.md): bandwidth and peaking met everywhere.
- The loop bench: tt locked (static error 1.92 ps settled, spur -67.2 dBc, power 1.68 mW,
  2,965 s of CPU); ss and ff did not settle in 96 cycles (3,318 and 3,140 s); the ff transistor
  run stopped with "timestep too small" at 22.9 ns (signoff/pending).
- Benches' CPU (cpu_seconds): tune 503 / 471 (ff 0 / 105 C), 676 / 615 (ss), 535 (tt 105 C);
  loop 2,965 / 3,318 / 3,140 (tt / ss / ff); offset 880 / 810 / 871; logic 29.5; reset 0.9.
- The budget of the design review of the first loop, L7 (3 hours) is not met: `ci-cpu-budget`.

## Second loop, second run: commit 8ac3925 (2026-12-21, from 02:38 UTC)

Started after the mends above and the open items' update, on a machine running nothing else.
Benches' CPU (cpu_seconds): tune 533 / 531 (tt 0 / 105 C), 630 / 620 (ss), 478 / 427 (ff); model
617 / 765 / 601 (tt / ss / ff; jitter at ss 13.9 ps, an estimate); offset 805 / 750 / 831; logic
27.5; reset 0.6; every tuning row met at all six points, bandwidth and peaking met at every corner.
The loop bench: tt settled and locked as in the first run (static error 1.92 ps, spur -67.2 dBc,
transistor run right count and sign, power 1.68 mW, agree_pct 103.0%, 2,887 s of CPU). At ss and ff
the settling runs went on as in the first run, and the model comparison's start check failed (the
model's first edge 11.1 and 11.2 ps against the stated 10 ps, outside 1 ps), so the bench fails at
its end at those corners; lock, static_error, ref_spur and agree are open items there.

Verdict: SIGNOFF OPEN (all that failed is on signoff/pending), exit 0. Wall time 58 min 20 s;
CPU of everything the script ran 282 min 53 s user + 1 min 28 s system; summed cpu_seconds of the
17 bench runs 17,009 s (4.72 h): the budget of the design review of the first loop, L7 (3 hours), is
not met (`ci-cpu-budget`); on 2 cores this run would take about 2.4 hours, past CI's 120 minutes.

## Third loop: commit fb5df79 (2026-12-21, 07:32 to 08:03 UTC)

The merge of four pieces of work, each run bench by bench before it: the tuning bench's cheaper
sweep (doc/runs/tune-cost.md), the bias's and DAC's gate filters and the model bench's cost
(doc/runs/jitter.md, model.md), the TDC pump's DN sink on vcm and the offset bench's cost
(doc/runs/offset.md), and the loop decks' start (DAC, vr, TDC latches and div set in the operating
point; doc/runs/loop-*.md). Clean clone, copy of the shared documents beside it without write
bits, empty HOME, CI=true, on a machine running nothing else.

- Verdict: SIGNOFF OPEN (all that failed is on signoff/pending). 15 of 23 spec items passed; failed
  and open: agree (29.4 to 68.0%) and the seven rows of benches not built yet (ramp, monitor,
  flow).
- Wall time 30 min 43 s; CPU of everything the script ran 141 min 38 s user + 57 s system.
- Summed cpu_seconds of the 17 bench runs: 8,523 s (2.37 h), inside the 3 hours of the design
  review of the first loop, L7 (on 2 cores, by the same sum, about 71 minutes of bench time
  before the builds).
- Benches' CPU (cpu_seconds): tune 215 / 213 (tt 0 / 105 C), 230 / 214 (ss), 288 / 202 (ff); loop
  1,701 / 1,748 / 1,759 (tt / ss / ff); model 378 / 436 / 353; offset 251 / 236 / 269; logic 29.9;
  reset 0.6.
- Loop bench (schematic): locked 1 at tt, ss and ff. Static error 0.87 / 0.29 / 0.56 ps, each from
  a settled tail (drift -0.62 / +0.68 / -0.39 ps; 32, 48 and 32 cycles); spur -54.7 / -56.7 /
  -59.8 dBc; delta +1.68 / -0.55 / +1.09 ps; codes 269, 400 to 401, 515 (distance from the DAC's
  ends 269 / 400 / 508); behavioural against transistor ring +0.78 / +0.35 / -0.88 codes; power
  1.67 / 1.52 / 1.88 mW; agree_pct 37.7 / 68.0 / 29.4% (settling run 37.7 / 12.4 / 24.4%,
  transistor run 28.3 / 68.0 / 29.4%). At tt the transistor run started at -378 ps instead of the
  placed +20 ps (the divider's cells other than the last start in whatever state the operating
  point finds: signoff/pending, loop-trans-div-start); it pulled in, counted right, and its agree
  figure is taken from that start.
- Model bench (model): bandwidth 5.69 to 8.58 / 5.80 to 7.79 / 6.17 to 8.26 MHz, peaking 0.51 to
  1.25 / 0.72 to 1.12 / 0.55 to 1.17 dB over every channel at 0 and 105 C; jitter at ss 1.42 ps, an
  estimate from sensitivities and device noise (stretch row of 4 ps met as well).
- Offset bench (schematic): 5.19 / 8.19 / 3.97 ps; the goal static_phase_error_ps 9.05 ps (at most
  10).
- Tuning bench (schematic): every row met at the six points (fmin at most 3.62 GHz, fmax at least
  6.74 GHz, overlap at least 30.3%).
- Logic bench 0 failures, calibration failure flagged; reset test 0 unknown bits.

## Third loop, second run: commit a50a664 (2026-12-21, 08:05 to 08:40 UTC)

Commit a50a664 adds to fb5df79 only the records and the open items' list. Clean clone, empty HOME,
CI=true; the machine also ran one ngspice process of a by-hand run (the loop deck at every ratio)
for most of the time.

- Verdict: SIGNOFF OPEN, `.ci/run`'s exit status 0. The same 15 of 23 spec items passed, with every
  figure as in the run of fb5df79 (static error 0.87 / 0.29 / 0.56 ps, agree 37.7 / 68.0 / 29.4%,
  jitter 1.42 ps, offset 5.19 / 8.19 / 3.97 ps, goal static_phase_error_ps 9.05 ps).
- Wall time 34 min 12 s; CPU of everything the script ran 148 min 43 s user + 54 s system.
- Summed cpu_seconds of the 17 bench runs: 8,946 s (2.48 h), inside L7's 3 hours: tune 197 / 192
  (tt 0 / 105 C), 211 / 193 (ss), 273 / 187 (ff); loop 1,841 / 1,910 / 1,907 (tt / ss / ff); model
  385 / 433 / 353; offset 278 / 268 / 293; logic 23.9; reset 0.6.

## Issue "Logic, model and corners", third session: commit 0916835 (2026-12-21, 12:43 to 13:43 UTC)

Clean clone of 0916835 (the merges of the branches h-start, h-agree, h-ratios and h-tdc: the start
wait, the divider's stated start and the PFD after 7 open cycles, the importers' operating-point
retry, the TDC's fitted gain and zero in the model and loop benches), empty HOME, CI=true, nothing
else running on the machine.

- Verdict: SIGNOFF OPEN, `.ci/run`'s exit status 0. 15 of 23 spec items passed; open: agree (35.2
  / 14.0 / 24.7% at tt / ss / ff: met at ss, short at tt and ff) and the seven rows of benches not
  built yet (ramp, monitor, flow). Goal static_phase_error_ps 8.73 ps.
- Wall time 59 min 37 s (was 30 min 43 s and 34 min 12 s); CPU of everything the script ran
  247 min 40 s user + 1 min 28 s system.
- **Summed cpu_seconds of the 17 bench runs: 14,894 s (4.14 h): over the 3 hours of the design
  review of the first loop, L7 (8,946 s in the CI run of a50a664).** tune 239 / 215 (tt 0 / 105
  C), 250 / 240 (ss), 319 / 231 (ff); loop 3,245 / 3,116 / 3,396 (tt / ss / ff; settling run 848 /
  762 / 874, transistor run 1,327 / 1,379 / 1,305); model 765 / 935 / 744; offset 379 / 366 / 419;
  logic 35.4; reset 1.0. Where it went (doc/notes/ci-cpu-budget-third-loop.md): the transistor
  run's five more open cycles and its dearer cycles (+660 to +740 s a corner), the TDC's fits in
  the model and loop benches (about 100 to 180 s a corner each), and the same decks costing more
  CPU on this run than on the last (the tuning and offset benches, unchanged, +10 to +50%).
- Loop bench (schematic): locked 1 at tt, ss and ff, both runs. Static error 0.37 / 0.54 / 0.36 ps
  from settled tails (drift -0.73 / -0.81 / -0.39 ps, 32 cycles each); delta +0.82 / -0.93 / -0.58
  ps; spur -57.1 / -58.6 / -70.9 dBc; behavioural against transistor ring +0.79 / -0.85 / -0.88
  codes; vcm 0.347 / 0.352 / 0.336 V; power 1.67 / 1.52 / 1.88 mW; the transistor run's ring
  -1.44 / +0.52 / -0.05 codes from its lock; agree_pct 35.2 / 14.0 / 24.7% (settling run 35.2 /
  11.7 / 24.7%, transistor run 27.0 / 14.0 / 12.2%). Every figure equals the integration run's
  (doc/runs/loop-agree.md, attempt 6). The tt transistor run found its operating point (it had
  not in the TDC branch's run before the divider's stated start was merged).
- Model bench (model, the TDC fitted at each corner and temperature end): bandwidth 5.84 to 8.18 /
  6.02 to 7.66 / 6.12 to 8.44 MHz, peaking 0.22 to 1.10 / 0.72 to 1.16 / 0.59 to 1.21 dB over every
  channel at 0 and 105 C; the TDC's gain -4.6 to -7.0% / -1.1 to -5.3% / -6.2 to -10.2% from 1/(2
  tau), zero within 1.01 ps of the PFD's; jitter at ss 1.23 ps, an estimate from sensitivities and
  device noise (stretch row of 4 ps met).
- Offset bench (schematic): 5.19 / 8.19 / 3.97 ps. Tuning bench: every row met at the six points.
- Logic bench 0 failures, calibration failure flagged (with the new start-wait case); reset test 0
  unknown bits.

## Issue "Matching where it matters, and CI on two cores": commit 9450461 (2026-12-21)

Commit 9450461 merges the mismatch bench `match`, the bias, DAC, pump and comparator sized for the
plan's mismatch law, the offset bench with its comparator closing the TDC's loop and the PFD and
pump under the same seeds, the loop bench's cheaper transistor run (the off plates set in its
operating point, the PFD after 2 open cycles, gmin stepping off: doc/runs/ci-cost.md), the tuning
bench's duty window (doc/notes/tune-duty-window.md), the TDC comparator decided in the loop decks'
operating point and the benches' time-outs for two cores. Two clean clones of it ran `.ci/run`
side by side on this 8-core machine (empty HOME, CI=true, a copy of the shared documents beside
each), one under `taskset -c 2-7` (6 cores) and one under `taskset -c 0,1` (2 cores). Besides
the two, nothing ran on the machine from 20:33 to 21:21 UTC.

### 6 cores (taskset -c 2-7), 20:32 to 21:15 UTC

- Verdict: SIGNOFF OPEN, `.ci/run`'s exit status 0. 19 of 27 spec items passed (the four new
  match rows among them); open: agree (47.5 / 13.7 / 49.2% at tt / ss / ff, met at ss) and the
  seven rows of benches not built yet (ramp, monitor, flow). Goal static_phase_error_ps met.
- Wall time 42 min 56 s (the 2-core run beside it the whole time); CPU of everything the script
  ran 184 min 42 s user + 1 min 19 s system.
- **Summed cpu_seconds of the 20 bench runs: 11,119 s (3.09 h), over L7's 3 hours by 319 s.**
  tune 226 / 211 (tt 0 / 105 C), 227 / 227 (ss), 280 / 222 (ff); loop 2,108 / 1,957 / 2,143 (tt /
  ss / ff; settling run 708 / 635 / 698, transistor run 728 / 715 / 727); model 579 / 732 / 584;
  offset 470 / 404 / 477; match 75 / 76 / 85; logic 33.9; reset 0.7.
- Loop bench (schematic): locked 1 at every corner, both runs. Static error 1.49 / 0.63 / 0.30 ps
  (drift -0.66 / -0.84 / -0.58 ps, 32 cycles each); delta +2.75 / +1.21 / +0.64 ps; spur -45.6 /
  -45.7 / -49.8 dBc (-57.1 / -58.6 / -70.9 dBc in the CI run of 0916835: the pump's larger Q0,
  signoff/pending pump-q0-matching); codes 289, 348 to 349, 535; behavioural against transistor
  ring +0.73 / +0.22 / -0.47 codes; power 1.89 / 1.74 / 2.05 mW (1.67 / 1.52 / 1.88 before: the
  pump's full-size replica and the bias's larger roots); agree 47.5 / 13.7 / 49.2%.
- Model bench (model): bandwidth 5.80 to 8.01 / 6.24 to 7.45 / 6.28 to 7.46 MHz, peaking 0.33 to
  1.26 / 0.75 to 1.17 / 0.39 to 1.09 dB; jitter at ss 1.13 ps (1.23 ps before), an estimate from
  sensitivities and device noise.
- Offset bench (schematic, the comparator in the loop): 4.73 / 7.32 / 3.22 ps; the goal per
  corner (static error + offset) 6.22 / 7.95 / 3.52 ps. Delta's 3 sigma 12.6 / 16.7 / 11.3 ps
  (signoff/pending, pfd-delta).
- Match bench (schematic): every row met (doc/runs/match.md). Tuning bench: every row met at the
  six points. Logic bench 0 failures, calibration failure flagged; reset test 0 unknown bits.

### 2 cores (taskset -c 0,1), 20:32 to 22:03 UTC

`make test` ran `signoff run -j 9` here (commit 9450461 has the fixed nine). For its first 43
minutes the 6-core run above ran beside it on the other cores; after that only the by-hand range
sweeps of doc/runs/match-bias.md (21:21 to 21:25 UTC, two processes) and, from 21:22 UTC, the
2-core run of b431d23 below on cores 6 and 7.

- Verdict: SIGNOFF OPEN, `.ci/run`'s exit status 0, the same 19 of 27 spec items passed. Every
  figure that a bench printed, but its CPU and time counts, equals the 6-core run's.
- **Wall time 90 min 14 s, inside CI's 120 minutes.** CPU of everything the script ran 177 min
  30 s user + 1 min 16 s system; `nproc` 2.
- **Summed cpu_seconds of the 20 bench runs: 10,665 s (2.96 h), inside L7's 3 hours by 135 s.**
  tune 241 / 234 (tt 0 / 105 C), 254 / 247 (ss), 297 / 239 (ff); loop 1,852 / 1,803 / 1,926
  (tt / ss / ff; transistor run 594 / 651 / 688); model 587 / 690 / 561; offset 498 / 467 / 523;
  match 73 / 68 / 75; logic 29.1; reset 0.9.
- The tuning runs, which ran nine to a pair of cores, cost 234 to 297 s against 211 to 280 s in
  the 6-core run and 160 to 170 s by hand beside a lighter load (doc/runs/ci-cost.md); the loop
  benches, which ran last with fewer beside them, cost less than in the 6-core run. From this,
  `make test` now runs one bench more than the cores (three on two cores), at most nine.

### 2 cores (taskset -c 6,7), commit b431d23, 21:21 to 22:41 UTC

Commit b431d23 adds to 9450461 `make test`'s job count (one bench more than the cores, at most
nine: `-j 3` here), `make range-extremes`, `make dac-worst` and records; nothing that CI runs
differs but the job count. The 2-core run of 9450461 ran beside it on cores 0 and 1 until 22:03
UTC, and the range sweeps of doc/runs/match-bias.md on cores 2 to 5 until 21:25 UTC.

- Verdict: SIGNOFF OPEN, `.ci/run`'s exit status 0, 19 of 27 spec items passed; every figure
  equals the runs of 9450461.
- **Wall time 79 min 28 s**; CPU of everything the script ran 156 min 55 s user + 1 min 12 s
  system; `nproc` 2.
- **Summed cpu_seconds of the 20 bench runs: 9,442 s (2.62 h)**, against 10,665 s at `-j 9` on
  two cores: tune 235 / 219 (tt 0 / 105 C), 226 / 194 (ss), 229 / 198 (ff); loop 1,722 / 1,515 /
  1,821 (tt / ss / ff); model 520 / 634 / 552; offset 392 / 319 / 423; match 71 / 63 / 76; logic
  31.0; reset 0.9.
- L7's budget (3 hours of bench CPU in one CI run, so that CI ends inside 120 minutes on two
  cores) is met in both 2-core runs; the 6-core run of 9450461, with the 2-core run beside it on
  the same machine, summed 11,119 s.

### 8 cores, commit a2e9a14, 22:43 to 23:10 UTC

Commit a2e9a14 adds records and the open items' list to b431d23 (ci-cpu-budget removed). Clean
clone, empty HOME, CI=true, nothing else running on the machine; `make test` ran `-j 9`.

- Verdict: SIGNOFF OPEN, `.ci/run`'s exit status 0, 19 of 27 spec items passed; every figure
  equals the runs of 9450461 and b431d23.
- **Wall time 26 min 14 s**; CPU of everything the script ran 128 min 58 s user + 59 s system.
- **Summed cpu_seconds of the 20 bench runs: 7,768 s (2.16 h)**: tune 164 / 163 (tt 0 / 105 C),
  173 / 166 (ss), 198 / 165 (ff); loop 1,425 / 1,358 / 1,477 (tt / ss / ff); model 414 / 486 /
  412; offset 332 / 294 / 336; match 61 / 55 / 60; logic 27.0; reset 0.8.


## Issue "the second loop's other repairs": commits 5fa229a and ae9eade (2026-12-22)

Both runs under `taskset -c 2-7` (6 cores, so `make test` ran 7 benches at a time), beside one
or two bench tdc runs of the same design on cores 0 and 1. `make test` now runs the measurements'
tests first (tests/run.py) and then `signoff run`.

| run | tests | verdict | wall | summed bench CPU |
|---|---|---|---|---|
| 5fa229a (after the share table, the tests and the configuration's benches) | 70 passed, 0 failed | SIGNOFF OPEN, exit 0, 19 of 27 | 33 min 27 s | 9,064 s (2.52 h) over 20 bench runs |
| ae9eade (with the crossings' target and tests) | 76 passed, 0 failed | SIGNOFF OPEN, exit 0, 19 of 27 | 32 min 6 s | 8,360 s (2.32 h) over 20 bench runs |

- Every row figure of both runs equals the CI run of a2e9a14 (values.csv compared row by row), and
  the benches' other printed figures (loop, model, offset, match, tune, logic, reset logs, all
  lines with `=` but the CPU and wall-time lines) are the same line for line. The logic bench now
  has 28 cases (the four share-table cases added) and still 0 failures.
- The benches tdc, jitter_budget and channels left the configuration (bench/sweeps.toml), which
  CI never ran, so the sum does not move for them.
- Not run on 2 cores this time: the 2-core figures stand from b431d23 (9,442 s, 79 min 28 s).
  The benches and their work are those of that run with the measurements' tests added (about 5 s).

## Issue "Doubled wire loads, the datasheet and the logic's flow": commit 2f1c08e (2026-12-22, 06:09 to 07:00 UTC)

Under `taskset -c 0-5` (6 cores), beside the third run of `make wire2` (its loop benches, on cores
2 to 7) and the logic's flow (3 threads, detailed routing), so the machine ran 12 to 15 processes
on 8 cores for most of the run.

| run | tests | verdict | wall | summed bench CPU |
|---|---|---|---|---|
| 2f1c08e | 105 passed, 0 failed | SIGNOFF OPEN, exit 0, 3 passed (lock, goals, faults); spec open | 50 min 57 s | 10,216 s (2.84 h) over 22 bench runs |

- New since ae9eade: the wire loads as the variable `wires` (1x here), the TDC's timing path sized
  for the threshold law (42d0b10), gear of order 2 for the loop bench's transistor runs at tt
  (dbf7c5c), the logic's fault (rewrite_unmasked, caught: the logic bench's three share_reset
  cases), bench flow (fails: CI does not build the flow, flow-ci-cost) and the reset bench on the
  RTL alone.
- The TDC's offset is 3.04 / 4.78 / 2.22 ps at tt / ss / ff (4.73 / 7.32 / 3.22 ps at ae9eade), the
  goal 5.56 ps (8.81), the static error 0.19 / 0.55 / 0.78 ps and the spur -48.0 / -45.8 / -52.1 dBc.
  Tuning and match figures equal those of ae9eade.
- The CPU figure is high from the load: the tuning bench took 273 to 341 s a point against 148 to
  180 s at ae9eade, with the same figures. The 2-core figures stand from b431d23 (9,442 s,
  79 min 28 s).

## The same issue, final run: commit a0eb53a (2026-12-22, 07:06 to 07:40 UTC)

Records and docs only since 2f1c08e. Under `taskset -c 0-4` (5 cores), with the logic's flow
pinned to cores 5 to 7 beside it. SIGNOFF OPEN, exit 0, 3 passed (lock, goals, faults), spec open;
106 tests passed, 0 failed; 33 min 42 s of wall time; 8,140 s (2.26 h) of bench CPU summed over 22
bench runs. The figures equal those of 2f1c08e.

## Issue "A lean logic with clean crossings, and its flow inside CI": commit 7249256 (2026-12-22, 17:19 to 18:55 UTC)

`.ci/run` on a clean clone of 7249256 with an empty HOME and CI=true, under `taskset -c 2-6` (5
cores; make took JOBS = 6, read before the pinning settled), beside a run on two cores (below) and
the layout fault's run on core 7. The logic's flow ran beside the sign-off run. By a slip in
pinning other runs, both CI runs' flow processes were held on core 7 from 17:44 to 18:51 UTC,
sharing it three ways: their CPU figures stand, their wall times are longer than their own cores
would have made them.

| run | tests | verdict | wall | summed bench CPU |
|---|---|---|---|---|
| 7249256, 5 cores | 111 passed, 0 failed | SIGNOFF OPEN, exit 0, 3 passed (lock, goals, faults); spec open | 96 min 13 s (the flow's slip above) | 7,901 s (2.19 h) over 22 bench runs |

- Bench CPU: flow 2,378 (of it the flow's own 2,363: detailed routing 1,809, global route 220,
  placement 109, floorplan 74, finish 51, clock tree 41, synthesis 37); loop 1,036 / 965 / 1,011
  (tt / ss / ff); model 257 / 300 / 261; offset 261 / 236 / 247; match 42 / 35 / 34; tune 124 to
  151 a point; logic 18.9; reset 8.2 (the RTL and the routed netlist).
- The logic's flow in CI: 8,509 cells after synthesis (1,152 um2), 9,919 routed (68.9% of the
  core), 0 router violations; setup +0.254 ns and hold +0.048 ns at slow, setup +0.953 ns and hold
  +0.019 ns at fast: rows setup_slack and hold_slack met. route_violations has no figure, since
  the kit's DRC does not run in CI (signoff/pending). The reset test: 0 unknown bits on the RTL and
  0 on the routed netlist. Logic bench 0 failures in 32 cases; its fault caught.
- Every analog figure equals the CI run of a0eb53a (static error 0.19 / 0.55 / 0.78 ps, spur
  -48.0 / -45.8 / -52.1 dBc, offset 3.04 / 4.78 / 2.22 ps, agree 45.0 / 15.4 / 49.8%).
- The analog benches cost less CPU than in a0eb53a's run (5,523 s against about 8,100 s) with the
  same figures; these runs shared the machine with fewer other processes.

Beside it, the same commit on two cores: `.ci/run` on its own clean clone with an empty HOME and
CI=true under `taskset -c 0,1`, from 17:20:40 UTC (make took JOBS = 2):

| run | tests | verdict | wall | summed bench CPU |
|---|---|---|---|---|
| 7249256, 2 cores | 111 passed, 0 failed | SIGNOFF OPEN, exit 0, 3 passed (lock, goals, faults); spec open | 97 min 30 s (the flow's slip above) | 7,407 s (2.06 h) over 22 bench runs |

- Bench CPU: flow 2,365 (the flow's own 2,350); loop 912 / 879 / 947; model 268 / 307 / 274;
  offset 205 / 193 / 205; match 42 / 46 / 40; tune 106 to 128 a point; logic 17.4; reset 9.3.
  Every figure equals the 5-core run's.
- Its analog benches had ended by 18:19 UTC (58 minutes in); the flow, held on a third of core 7
  from 17:44 UTC, ended at 18:57. So the 97.5 minutes hold a tail of the flow alone that a run
  on its own two cores would not have: the run's 7,407 s of CPU need at least 62 minutes on two
  cores, and it stayed inside the 120 minutes with the slip.

## The same issue, the kit's DRC inside CI: commit 5b4ff05 (2026-12-22, 22:35 to 23:52 UTC)

`.ci/run` on two clean clones of 5b4ff05, each with an empty HOME and CI=true, side by side: one
under `taskset -c 2-6` (5 cores, JOBS = 5) from 22:35:02, the other under `taskset -c 0,1` (2
cores, JOBS = 2) from 22:35:49, after the first had finished its apt-get. Core 7 held the
layout's picture and editing only. `make flow` now runs the kit's DRC after `finish`.

| run | tests | verdict | wall | summed bench CPU |
|---|---|---|---|---|
| 5b4ff05, 5 cores | 112 passed, 0 failed | SIGNOFF OPEN, 3 passed (lock, goals, faults); spec open, 21 of 27 | 59 min 47 s | 8,001 s (2.22 h) over 22 bench runs |
| 5b4ff05, 2 cores | 112 passed, 0 failed | SIGNOFF OPEN, 3 passed (lock, goals, faults); spec open, 21 of 27 | 75 min 54 s | 8,258 s (2.29 h) over 22 bench runs |

- Bench CPU, 5 cores: flow 3,334 (of it the flow's own 3,318: detailed routing 1,955, the DRC
  877, global route 200, placement 96, floorplan 57, finish 54, clock tree 33, synthesis 27);
  loop 868 / 819 / 898 (tt / ss / ff); model 238 / 286 / 247; offset 210 / 199 / 209; match 33 /
  31 / 33; tune 88 to 106 a point; logic 16.0; reset 9.3.
- Bench CPU, 2 cores: flow 3,412 (the flow's own 3,399: detailed routing 1,980, the DRC 925);
  loop 947 / 768 / 983; model 256 / 290 / 254; offset 207 / 206 / 212; match 32 / 30 / 33; tune
  90 to 116 a point; logic 16.3; reset 7.0.
- On two cores the flow's 3,399 s of CPU took 4,458 s of wall time beside the analog benches, and
  its DRC ended the run; the 5-core run's flow took 3,544 s, its analog benches ending about 35
  minutes in.
- The logic's flow, the same in both runs and as run 14 of doc/runs/flow.md by hand: 8,632 cells
  after synthesis (1,161.9 um2), 9,029 routed (1,134.9 um2, 65.9% of the core), 0 router
  violations and 5,052 items of the kit's DRC, so violations = 5,052 (route_violations open);
  setup +0.2714 ns and hold +0.0441 ns at slow, setup +0.9422 ns and hold +0.0180 ns at fast
  (setup_slack and hold_slack met). The reset test: 0 unknown bits on the RTL and on the routed
  netlist. Logic bench 0 failures; its fault caught.
- Every analog figure equals the CI run of 7249256 (static error 0.19 / 0.55 / 0.78 ps, spur
  -48.0 / -45.8 / -52.1 dBc, offset 3.04 / 4.78 / 2.22 ps, agree 45.0 / 15.4 / 49.8%, jitter
  1.13 ps at ss, an estimate).

## The whole logic in the model, the circuit fault on bandwidth: commit 303e03d (2026-12-23, 02:32 to 04:17 UTC)

`.ci/run` on two clean clones of 303e03d, each with an empty HOME and CI=true, side by side: one
under `taskset -c 2-6` (5 cores) from 02:32:30, the other under `taskset -c 0,1` (2 cores) from
02:35:09, after the first had finished its apt-get. Core 7 held editing only. New since 5b4ff05:
the drift-rate path's run rule in the logic (the flow reran), the VCO model's phase output (the
model's decks), and the `[[fault]]` pump_sized_by_dc, which reruns the model bench at each corner.
The ramp benches are not in CI (doc/runs/ramp.md, section Why these benches are not in CI).

| run | tests | verdict | wall | summed bench CPU |
|---|---|---|---|---|
| 303e03d, 5 cores | 134 passed, 0 failed | SIGNOFF OPEN, 3 passed (lock, goals, faults: 2 of 2 caught); spec open, 21 of 27 | 77 min 53 s | 9,800 s (2.72 h) over 25 bench runs |
| 303e03d, 2 cores | 134 passed, 0 failed | SIGNOFF OPEN, 3 passed (lock, goals, faults: 2 of 2 caught); spec open, 21 of 27 | 102 min 6 s | 9,910 s (2.75 h) over 25 bench runs |

- Bench CPU, 5 cores: flow 3,507 (detailed routing 1,984, the DRC 959, global route 234); loop
  1,026 / 954 / 1,060 (tt / ss / ff); model 298 / 312 / 256; offset 236 / 222 / 261; match 33 / 32
  / 35; tune 100 to 131 a point; logic 20.0; reset 7.5; the faults check 872 s (the model bench
  at three corners with the pump fault, and the logic bench with its own).
- Bench CPU, 2 cores: flow 3,723 (detailed routing 2,072, the DRC 1,063); loop 974 / 983 / 950;
  model 295 / 342 / 271; offset 211 / 216 / 227; match 44 / 39 / 44; tune 103 to 129 a point;
  logic 18.6; reset 13.1; the faults check 877 s.
- Both runs shared the machine's cores with each other for their whole length, so each bench's
  CPU reads up to 25% above the runs of 5b4ff05 beside the new work's own; the 2-core run's 102
  minutes hold its share of that contention, inside CI's 120.
- The circuit fault: the model bench with nu = 11 in idl_pll failed the bandwidth row at every
  corner (the faults check passed, 2 of 2 items), as in its runs by hand (doc/runs/model.md).
- The logic's flow, the same in both runs: 8,668 cells after synthesis (1,166.2 um2), 9,035 routed
  (1,138.7 um2, 66.1% of the core), 0 router violations and 5,058 items of the kit's DRC
  (route_violations open); setup +0.2493 ns and hold +0.0490 ns at slow, setup +0.9409 ns and hold
  +0.0169 ns at fast (met). The reset test: 0 unknown bits on the RTL and on the routed netlist.
  Logic bench 0 failures; its fault caught.
- Every transistor figure equals the run of 5b4ff05 (static error 0.19 / 0.55 / 0.78 ps, spur
  -48.0 / -45.8 / -52.1 dBc, offset 3.04 / 4.78 / 2.22 ps, power 1.89 mW, the matching rows), and
  so does the jitter estimate (1.13 ps at ss). The model's figures moved with the change to the
  VCO model (its phase output node and its temperature pieces), which we take to have given the
  behavioural runs other time points (not traced further): bandwidth 5.66 to 8.09 / 6.25 to
  7.48 / 6.45 to 7.48 MHz and peaking up to 1.28 / 1.21 / 0.97 dB at tt / ss / ff (5.70 to 8.13 /
  6.33 to 7.50 / 6.34 to 7.48 MHz and 1.24 / 1.15 / 0.93 dB at 5b4ff05), agree 45.7 / 14.7 /
  47.1% (45.0 / 15.4 / 49.8%). All are identical in both runs.

## The model deck's ref clock, the ramp's cost: commit e4e541b (2026-12-23, 06:25 to 08:00 UTC)

`.ci/run` on two clean clones of e4e541b, each with an empty HOME and CI=true, side by side: one
under `taskset -c 2-6` (5 cores) from 06:25:15, the other under `taskset -c 0,1` (2 cores) from
06:26:31, after the first had finished its apt-get. Core 7 held editing and a few one-process
model runs by hand. New since 303e03d: the integral filter's spoiled-block condition written once
(the flow reran), and the model deck with the logic (its records as ngspice's event table, the
logic's ref clock a quarter period after ref), which no CI bench runs. The ramp benches are not in
CI (doc/runs/ramp.md, section Why these benches are not in CI). A first pair of runs of 2fc5b65
was stopped about 20 minutes in, when the deck's dropped ref edges were found; its figures are not
used.

| run | tests | verdict | wall | summed bench CPU |
|---|---|---|---|---|
| e4e541b, 5 cores | 137 passed, 0 failed | SIGNOFF OPEN, 3 passed (lock, goals, faults: 2 of 2 caught); spec open, 21 of 27 | 78 min 4 s | 9,482 s (2.63 h) over 25 bench runs |
| e4e541b, 2 cores | 137 passed, 0 failed | SIGNOFF OPEN, 3 passed (lock, goals, faults: 2 of 2 caught); spec open, 21 of 27 | 93 min 37 s | 9,837 s (2.73 h) over 25 bench runs |

The wall times run from the launch to the log's last line; SIGNOFF OPEN is exit 0 by signoff's
rule and the script exits with make's status, which the launch did not capture.

- Bench CPU, 5 cores: flow 3,681 (detailed routing 2,068, the DRC 1,025); loop 939 / 854 / 978
  (tt / ss / ff); model 273 / 297 / 256; offset 196 / 192 / 234; match 43 / 39 / 38; tune 89 to
  125 a point; logic 18.5; reset 20.5; the faults check 775 s (the model bench at three corners
  with the pump fault, 246 / 275 / 251 s, and the logic bench with its own).
- Bench CPU, 2 cores: flow 3,575 (detailed routing 2,155, the DRC 856); loop 994 / 980 / 1,166;
  model 311 / 342 / 241; offset 260 / 223 / 299; match 36 / 35 / 38; tune 90 to 113 a point;
  logic 15.9; reset 7.7; the faults check 723 s.
- The logic's flow, the same in both runs: 8,589 cells after synthesis (1,165.1 um2), 9,049
  routed (1,142.3 um2), 0 router violations and 5,083 items of the kit's DRC (route_violations
  open); setup +0.2420 ns and hold +0.0431 ns at slow, setup +0.9502 ns and hold +0.0192 ns at
  fast (met). The RTL's change from 303e03d is written to do the same (the logic bench's case
  lines as before); synthesis made 79 fewer cells of it. The reset test: 0 unknown bits on the
  RTL and on the routed netlist. Logic bench 0 failures; its fault caught.
- The circuit fault: the model bench with nu = 11 in idl_pll failed the bandwidth row at every
  corner (faults check passed, 2 of 2 items).
- The analog figures read here equal the CI runs of 303e03d: static error 0.19 / 0.55 / 0.78 ps
  and spur -48.0 / -45.8 / -52.1 dBc at tt / ss / ff, agree 45.7 / 14.7 / 47.1%, jitter 1.13 ps
  at ss (an estimate); the goal static_phase_error_ps reads 5.56 ps. The two runs print the same
  analog figures (their lines compared whole).

## Issue 32 (documents: C0 for bring-up): commit 2783e13 (2026-12-23, 19:14:50 to 21:12:58 UTC)

`.ci/run` on one clean clone of 2783e13 (beside the shared documents), empty HOME, CI=true, all 8
cores, nothing else running on the machine. The change from e4e541b is in documents, comments and
the VCO model's build check (397fb94, behaviour unchanged); no bench's deck or RTL changed.

| run | tests | verdict | wall | summed bench CPU |
|---|---|---|---|---|
| 2783e13, 8 cores | 137 passed, 0 failed | SIGNOFF OPEN, 3 passed (lock, goals, faults: 2 of 2 caught); spec open, 21 of 27 | 118 min 8 s | 16,548 s (4.60 h) over 25 bench runs |

- The figures equal the CI runs of e4e541b: static error 0.19 / 0.55 / 0.78 ps and spur -48.0 /
  -45.8 / -52.1 dBc at tt / ss / ff, agree 45.7 / 14.7 / 47.1%, jitter 1.13 ps at ss (an
  estimate); the flow 8,589 cells, 9,049 routed, 5,083 DRC items, setup +0.2420 / +0.9502 ns and
  hold +0.0431 / +0.0192 ns; `.ci/run`'s exit status 0.
- **The CPU budget (3 hours) is missed on this run: 16,548 s.** Bench CPU: flow 6,118 (detailed
  routing 3,514 s, the DRC 1,486 s, global route 455 s); loop 1,613 / 1,509 / 1,636 (tt / ss / ff);
  model 507 / 557 / 445; offset 431 / 418 / 466; match 71 / 60 / 68; tune 189 to 239 a point; logic
  37.7; reset 25.4; the faults check 836 s. The same work took 9,482 s in the 5-core run of e4e541b:
  each bench took 1.5 to 2.2 times its CPU there, the reset test 1.2 times. The flow's inputs are
  the same as there, and its detailed routing ran on one thread with the machine's load average at
  1.0 at the two readings taken while it ran (nothing beside it) and took 3,514 s against 2,068 s,
  so this machine gave less work per CPU second than the one of e4e541b's runs (its CPU reads "AMD
  EPYC" at 1,996 MHz; the other's was not recorded). Not told apart further. The wall time was
  mostly the flow's chain of one-thread stages (detailed routing 59 min, the DRC 25 min, global
  route 8 min). On 2 cores of this speed the benches alone would take at least 138 minutes, past
  CI's 120: open item ci-cpu-budget.

## Issue 32, CI inside its time: commit 2260f3a (2026-12-24, 00:50:33 to 02:06:38 UTC)

The CI run of 91715e4 (the same work as 2783e13 but for text) was stopped at CI's 7,200 s after
signoff's goals group, before the faults group (doc/notes/ci-timeout-flow-one-thread.md). 2260f3a
runs the flow's global and detailed routing on every core, every other stage on one thread as
before. `.ci/run` on one clean clone of 2260f3a beside the shared documents, empty HOME, CI=true,
all 8 cores, nothing else running on the machine.

| run | tests | verdict | wall | summed bench CPU |
|---|---|---|---|---|
| 2260f3a, 8 cores | 137 passed, 0 failed | SIGNOFF OPEN, 3 passed (lock, goals, faults: 2 of 2 caught); spec open, 21 of 27 | 76 min 5 s | 21,332 s (5.93 h) over 25 bench runs |

- `.ci/run`'s exit status 0. The figures equal the CI runs of e4e541b and 2783e13: static error
  0.19 / 0.55 / 0.78 ps and spur -48.0 / -45.8 / -52.1 dBc at tt / ss / ff, agree 45.7 / 14.7 /
  47.1%, jitter 1.13 ps at ss (an estimate); the flow 8,589 cells, 9,049 routed, router 0, 5,083
  DRC items, setup +0.2420 / +0.9502 ns and hold +0.0431 / +0.0192 ns at slow / fast; the reset
  test 0 unknown bits on the RTL and on the routed netlist.
- The time line: the flow's stages before global routing took 9 minutes, global routing 4 (254 s),
  detailed routing 22 (1,342 s, with the loop benches' transistor runs beside it), the DRC 24
  (1,433 s, alone on the machine by 01:41, load average 1.08); the flow's whole wall time was 3,762 s. The
  analog benches had ended by 01:41, 51 minutes in. signoff had printed its goals group by
  01:58 and the faults group (761 s) at 02:06.
- **The CPU budget (3 hours) is missed by more than before: 21,332 s against 16,548 s in the run
  of 2783e13.** Bench CPU: flow 8,856 (detailed routing 6,045, global routing 715, the DRC 1,433);
  loop 2,082 / 1,975 / 2,102 (tt / ss / ff; 1,613 / 1,509 / 1,636 in 2783e13's run); model 646 /
  780 / 721 (507 / 557 / 445); offset 547 / 510 / 587 (431 / 418 / 466); match 88 to 90; tune 154
  to 192 a point (189 to 239); logic 47.0; reset 16.9; the faults check 1,215 s (the model bench
  with the pump fault 379 / 431 / 379 s, the logic bench with its own 26 s). The routing's eight
  threads ran beside the loop, model and offset benches, and on this machine a loaded core does
  less work a second: those benches took 22 to 62% more CPU than in 2783e13's run, where the flow's
  one thread left them more of the machine, and the routing itself 1.7 times its one-thread CPU.
  The tuning points, which ran before the routing, took less. Open item ci-cpu-budget.
