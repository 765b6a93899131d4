# Run record: the benches' CPU in CI (design review of the first loop, L7)

CI runs `signoff run signoff/inudriftlock.toml -j 9`, and the benches' summed `cpu_seconds` in one
run must stay within 3 hours (10,800 s) so that CI ends inside 120 minutes on 2 cores. The CI run
of fee85a5 (8 cores) summed 12,104 s, and the same run must still make room for the mismatch bench
(about 450 s) and a dearer offset bench (+40%). The targets set for this work are the loop bench at
most 1,700 s a corner, the model bench at most 450 s a corner and the tuning bench at most 170 s a
point, with every figure that a row reads unchanged within its run-to-run scatter.

Every run here is schematic (transistors, nothing drawn) on this machine (8 cores shared by six
helpers; load average 8 to 10 during the runs, so each run's CPU is above an idle machine's, as
in a CI run at -j 9).

## Where the CPU went (before, the tree of fee85a5)

Runs `signoff sim signoff/inudriftlock.toml BENCH --corner tt` of a copy of fee85a5's tree,
2026-12-21 from 19:06 UTC, beside each other and other helpers' runs. The loop bench was stopped in
its settling run; its parts are read from its ngspice files' times (wall time, close to CPU on
one process).

| bench, tt | part | seconds |
|---|---|---|
| loop | fits of ring, DAC and pump (11 tuning and pump runs) | 226 |
| loop | the TDC's fit (and its tau run) | 113 |
| loop | open-loop run on transistors (3.5 cycles), of which its operating point | 430, about 120 |
| loop | behavioural open-loop run (1.5 cycles) | 59 |
| model | all (`cpu_seconds`) | 596 |
| model | fits (of them the TDC's at 0 and 105 C: 102 and 89 s) | 453 |
| model | behavioural runs (18) | 142 |
| tune, tt 0 C | all (`cpu_seconds`) | 246 |

The transistor run's operating point alone, run by hand with `rusage all`, took 120 s of CPU:
ngspice's gmin steppings failed and source stepping converged, in every deck of the loop, tuning
and model benches (doc/notes/op-gmin-stepping.md).

## Changes

| change | files | figures it can move |
|---|---|---|
| The transistor run sets the band bank's off plates at their node's level in its operating point and starts the PFD after 2 open cycles (was 7): 5 transistor cycles less | bench/loop_decks.py (RING_PLATES), model/idl_model.py (PRE_CYCLES) | the transistor run's (its start, trans_open_ppm, power, its agree); the settling run's decks are unchanged |
| Gmin stepping off in the loop bench's operating points (source stepping at once), one retry with it on | bench/loop_decks.py | undriven nodes at time 0 by up to 0.7 mV; the TDC's comparator can start resolved instead of balanced (ss settling deck, below) |
| The same in the tuning bench's runs, one more start with gmin stepping on after its op_tries | bench/tune.py | f at a point by up to 45 ppm (below); the loop and model benches' ring fits use these runs |

## The loop bench after the changes (commit af8f09d)

    signoff sim signoff/inudriftlock.toml loop --corner tt --out build/loop-tt-new   (and ss, ff)

Run 2026-12-21 from 19:27 to 20:06 UTC, the three corners side by side beside other helpers'
runs. Schematic runs; agree_pct is the model's against them. Before: the
CI run of 0916835 and attempt 6 at agree (doc/runs/ci.md, doc/runs/loop-agree.md), whose decks
fee85a5 keeps unchanged.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| locked (both runs) | 1 | 1 | 1 | 1 | 1 | 1 |
| static_error_ps | 0.37 | 0.36 | 0.54 | 0.39 | 0.36 | 0.38 |
| delta_ps | +0.82 | +0.81 | -0.93 | +0.80 | -0.58 | -0.61 |
| spur_dbc | -57.1 | -57.2 | -58.6 | -54.3 | -70.9 | -71.2 |
| power_mw (transistor run) | 1.67 | 1.67 | 1.52 | 1.52 | 1.88 | 1.88 |
| agree_pct (settling run; transistor run) | 35.2 (35.2; 27.0) | 34.7 (34.7; 6.5) | 14.0 (11.7; 14.0) | 12.6 (9.8; 12.6) | 24.7 (24.7; 12.2) | 23.8 (23.8; 7.2) |
| transistor run: first e; ring from lock (codes) | +21.9 ps; -1.44 | +27.5 ps; +1.64 | +17.4 ps; +0.52 | +34.1 ps; +8.24 | +28.0 ps; -0.05 | +25.8 ps; +0.98 |
| cpu_seconds | 2,877 | 2,086 | 2,741 | 1,990 | 2,961 | 2,158 |
| of it the settling run | 666 | 617 | 593 | 591 | 663 | 646 |
| of it the transistor run | 1,209 (17 cycles) | 803 (12 cycles) | 1,222 | 798 | 1,202 | 777 |

The CPU before is attempt 6's, run under a similar load (three loop benches side by side beside
other runs); the CI run of fee85a5 took 2,655 to 2,899 s a corner. The transistor run now costs
about 800 s a corner against 1,200 s. Every row the loop bench feeds is met as before (static
error, spur, power, lock), and agree (pending) moved by -0.5 to -1.4 points, its transistor-run
part from 12 to 27% down to 6.5 to 12.6%.

At tt and ff the fits, the open-loop runs, the type-I run and the start code were the same as
before, and the settling runs moved by at most 0.03 ps and 0.3 dB. At ss the behavioural ring came
out +0.52 codes from the transistor ring (-0.85 in the CI run of 0916835) and the settling run's
static error, delta and spur moved by 0.15 ps, 1.7 ps and 4.3 dB. The open-loop transistor run is
not the cause: run again by hand with gmin stepping on, it gave -6.696 MHz against -6.694 MHz, its
operating point within 36 uV. The settling deck is: its operating point found the TDC's StrongARM
comparator (set by no deck) resolved (xtdc.xsa.o1 at VDD, o2 at VSS) with gmin stepping off, and
at its metastable balance (both outputs near 0.355 V) with it on. The same ss settling deck run by
hand with gmin stepping on, so that only the comparator's start differs, did not settle in 32
cycles (tail mean 3.6 ps, drift -1.8 ps). So the ss settling figures depend on how the comparator
starts, and they have no scatter smaller than this until the decks set its state. The behavioural
open-loop runs at ss were not run again with gmin stepping on.

The ring's start: with its off plates set, the transistor run's ring still speeds up through its
first two cycles, about 370 ppm (tt) and 750 ppm (ss) within the second, as the open-loop run's
ring does (whose plates are not set). The transistor run's start is therefore further from lock
at ss (+8.24 codes, from +0.52); the model takes the same last open cycle, and agree there improved.

## The tuning bench with gmin stepping off (bench/tune.py, not yet committed at the run)

    signoff sim signoff/inudriftlock.toml tune --corner tt --out build/tune-tt-new

Run 2026-12-21, 20:03 to 20:09 UTC, on the tree of af8f09d with bench/tune.py changed as committed
next. Before: the tree of fee85a5 at 19:17 (0 C) and 20:10 UTC (105 C, `--at temp=105`).

| figure | 0 C before | 0 C after | 105 C before | 105 C after |
|---|---|---|---|---|
| fmin_ghz | 2.5461 | 2.5461 | 2.8038 | 2.8038 |
| fmax_ghz | 8.0322 | 8.0319 | 8.4990 | 8.4990 |
| overlap_pct | 39.38 | 39.33 | 39.64 | 39.64 |
| f_settle_ppm | 407 | 443 | 553 | 553 |
| f at every point (64), largest change | | 45 ppm | | 10 ppm |
| cpu_seconds | 246 | 170 | 213 | 160 |

The rows (fmin, fmax, band overlap) are met at both points, every figure within the bench's
stated tolerances (doc/runs/tune-cost.md). Most of the CPU difference is the machine's load (load
average about 9.5 at 19:17, about 5 at 20:05): the change itself saves about 2 s of each run's
operating point (by hand, doc/notes/op-gmin-stepping.md), 10 to 15 s a point.

## The model bench (no change of its own)

    signoff sim signoff/inudriftlock.toml model --corner tt --out build/model-tt-new

Run 2026-12-21, 20:06 to 20:14 UTC, with the tuning bench's change (the ring's fits). cpu_seconds
459 against 596 before (19:06 UTC, higher load); the TDC's fits, unchanged, took 72 and 60 s
against 102 and 89 s, so the difference is the load. The TDC's gain, tau and zero at both ends
were the same to every printed digit; bandwidth 5.92 to 8.30 MHz (5.84 to 8.18 before) and peaking
0.33 to 1.06 dB (0.22 to 1.10), within the fit's known scatter (doc/runs/model.md); both rows met
at every channel and temperature end.

## Left

- The loop bench is at about 2,000 to 2,160 s a corner on this load, not 1,700. What is left of
  it: the settling run (590 to 650 s), the transistor run (12 cycles, about 800 s), the open-loop
  run on transistors (3.5 cycles, about 300 s), the fits (about 330 s). The open-loop run could
  take its plates set and fewer cycles, and the transistor run could measure its own ring for the
  behavioural fit, but both move the settling run's figures; not made.
- The model bench (450 s) and the tuning bench (170 s a point) were not measured on a CI load; no
  change of the TDC's fit was made.
- The comparator's start state should be set in every loop deck (as the TDC gate's latches are)
  before the settling figures at ss can be called repeatable.
- The band bank's off plates in the circuit (a pull on each off plate) were not attempted: the
  loop bench now sets them in its decks, and silicon still starts with them at VSS.
- A measure of `.ci/run` on 2 cores is not made.
