# Run record: loop bench at the fast corner

Bench `loop` (model/idl_model.py loop, decks in bench/loop_decks.py) through sign-off:

    signoff sim signoff/inudriftlock.toml loop --corner ff --out build/loop-ff     (2026-12-20/21)

ff: 0.735 V, 0 C, N = 16 (4.0 GHz), cscale = rscale = 0.85. Schematic (transistors; nothing is
drawn). Run beside the tt run on a machine shared with seven more helpers' benches; CPU seconds
are the bench's own (getrusage, itself and its children).

## Fourth pass: the transistor run's start (open items loop-trans-div-start and loop-trans-pump)

Run `signoff sim signoff/inudriftlock.toml loop --corner ff --out build/h-loop-ff` on branch
h-agree, commit be0d02f, 2026-12-21, started 11:08 UTC, ended 12:02 UTC, beside the tt run on a
machine shared with three more helpers (from 11:40 UTC with three more loop benches: CPU times
ran about 1.7 to 2 times the CI run's for the same work). ff: 0.735 V, 0 C, N = 16 (4.0 GHz),
cscale = rscale = 0.85. Schematic; gear of order 2 in both transistor runs.

### Attempt 5 at agree (ff): the divider's state set, the PFD after 7 open cycles, the model from the run's own ring

| quantity | value | run |
|---|---|---|
| fits, design | band 24, code 509, Kc 1.408 MHz/uA, DAC step 269.8 nA; kp 2, bp 0.1553, tau 28.1 ps, Ki 2^-2; Q0 1.55 fC (+1.4 codes) | as in the CI run of a50a664 |
| transistor idl_pll, loop open, code 509 (3.5 cycles) | -2.168 MHz off fv; divider at its stated state at time 0 | transistor run |
| type-I run, start code | code 513: -2.16 codes; start code 515 | settling deck |
| settling run | 32 cycles, settled, locked, codes 515 to 515 | settling run |
| transistor run, loop open at code 514, last two open cycles | -248, -226 ppm from N x fref (`trans_open_drift_ppm = +22.8`: still moving); lock +0.93 codes away | transistor run |
| transistor run from code 514 (placed +20 ps) | e 28.17, 25.79, 23.95, 22.30, 20.31, 18.25, 16.59, 15.28, 14.05, 13.14 ps; `count_right = 1`, `right_sign = 1`, `locked = 1`; power 1.879 mW | transistor run (idl_pll) |
| agree: settling run, 32 cycles | -2.45 ps at cycle 13, 24.4% | model against settling run |
| agree: transistor run, 10 cycles | model 26.88 falling to 7.55 ps against the run's 13.14: -5.59 ps at cycle 9, 19.8% | model against transistor run |
| `agree_pct` | **24.39** (limit 20: missed, by the settling run) | both |
| CPU | **3,104 s** (`cpu_seconds`): settling run 855 s (502 s in the CI run), transistor run 1,372 s (17 cycles, 34,460 points; 695 s for 12 cycles in the CI run), on the loaded machine | |

The transistor run started 8 ps later than placed (the extrapolated placement past the open-loop
run's 3.5 cycles) and fell every cycle by 0.9 to 2.4 ps; the model by 1.4 to 3.1 ps. The
transistor comparison alone is inside the row's 20% here; the settling run's is not.

## Third pass: the decks' start (design review of the first loop, L3, L4, L7)

Each run `signoff sim signoff/inudriftlock.toml loop --corner ff --out build/h-loop-ff` on branch
h-loop, 2026-12-21, the three corners side by side on a machine shared with three more helpers.
Both transistor runs take gear of order 2 at 2 ps here (doc/notes/loop-ff-trans-timestep.md).

### Attempts 1 and 2 at lock, static_error, ref_spur (ff): stopped while the decks' start was mended

- Attempt 1, commit 8cf7263 (04:57 UTC): the transistor ring at code 500 ran -2.513 MHz off fv with the loop
  open (-43.974 MHz in the CI run of 8ac3925); the first open-loop run of the settling deck stopped
  at 44 ps, "timestep too small" (the DAC's `.ic`, doc/notes/loop-dac-start.md); 628 s of CPU.
- Attempt 2, commit 10bb780 (05:14 UTC): transistor ring -2.448 MHz off fv at code 500; behavioural ring
  -3.425 MHz, -2.57 codes from it after one run; the div placement 9.57 ps early; the type-I run
  stopped at 184 ps (the behavioural source before the DAC's drivers); 707 s.

### Attempt 3 at lock, static_error, ref_spur and agree (ff): the start mended (commit 97d0f81)

Change: as at tt (doc/runs/loop-tt.md, attempt 3); gear of order 2 in both transistor runs.
Started 05:41:15 UTC, ended 06:21:33 UTC.

| quantity | value | run |
|---|---|---|
| transistor idl_pll, loop open, code 500 | -2.433 MHz off fv; vr 0.41627 V; div high 8.00 input cycles | transistor run, 3.5 cycles, gear |
| behavioural ring, two open-loop runs | -3.410, then -2.499 MHz: -0.17 codes from the transistor ring | settling deck, loop open |
| type-I run at preset 505, 5 cycles | e 0.05, 0.52, 0.87, 1.20, 1.45 ps; code's error -1.1, -1.2, -1.1 codes: start code 506 | settling deck |
| settling run from 506 (first e 10.10 ps) | settled in its first block (32 cycles): tail mean +0.67 ps, drift -0.68 ps, bit density 0.5000, codes 506 to 506 | settling run |
| static error; delta; spur | **0.67 ps**; +1.28 ps; **-60.1 dBc** | settling run |
| transistor run from code 506 (e0 placed +20 ps), gear | ran to its end (24,380 points): e 23.76, 21.54, 19.73, 17.65, 16.05, 14.92, 13.53, 12.34, 10.88, 9.48 ps; UP-DN 75.8 ps: `count_right = 1`, `right_sign = 1` | transistor run (idl_pll) |
| power | 1.911 mW | transistor run |
| `locked` | **1** | both runs |
| agree | settling run 27.4% (-2.77 ps at cycle 12; the model settles to -2.3 ps); transistor run 23.3% (-5.53 ps at cycle 8); `agree_pct = 27.44` | model against both runs |
| CPU | **2,369 s**: settling run 681 s (27,616 points), transistor run 811 s | |

### Attempt 4 at lock, static_error, ref_spur and agree (ff): locked (commit 46e2836)

Change: the settling decks at a 10 ps largest step, the gate's latches set through qb alone.
Started 06:27 UTC, ended 07:00:00 UTC. The same fits, open-loop runs and start code 506 as
attempt 3 (the type-I run's e within 0.03 ps of it).

| quantity | value | run |
|---|---|---|
| settling run from 506 (first e 10.06 ps) | settled in its first block (32 cycles): tail mean +0.71 ps, drift -0.72 ps, bit density 0.5000, codes 506 to 506 | settling run |
| static error; delta; spur | **0.71 ps**; +1.35 ps; **-59.9 dBc** | settling run |
| transistor run from code 506, gear | e 23.8, 21.5, 19.7, 17.6, 16.1, 14.9, 13.5, 12.3, 10.9, 9.5 ps (as attempt 3); `count_right = 1`, `right_sign = 1`; power 1.911 mW | transistor run |
| `locked` | **1** | both runs |
| agree | settling run 29.2% (-2.94 ps at cycle 11), transistor run 23.6%: `agree_pct = 29.22` | model against both runs |
| CPU | **1,976 s**: settling run 621 s (33,442 points), transistor run 557 s (24,380 points; 811 s in attempt 3 on a busier machine) | |

## Earlier passes

## Attempt 1 (commit 894d981 with the transistor deck at 2 ps): stopped at the behavioural check

Fits as in attempt 2 below. One correction of the behavioural block's i0 (from vr) left the
behavioural ring 3.16 codes from the transistor ring at code 566: the bench stopped with that
message (`beh_trans_codes` over 3), after 766 s of CPU. Cause and fix: doc/notes/loop-beh-ring-fit.md.

## Attempt 2 (commit dfea139 plus the three-run i0 fit): ran to its end, not locked

| quantity | value | run |
|---|---|---|
| band, code nearest 4.0 GHz; Kc; DAC step | band 29, code 566 (3.9998 GHz); 1.433 MHz/uA; 218.1 nA | tuning deck's measure, schematic |
| pump at kp = 1: DC current; charge slope; Q0 (I0 on the node) | 185.1 uA; 413.8 uA; -3.88 fC a cycle (-4.4 codes) | bench/pump_fit.py, schematic |
| tau | 31.8 ps | bench/pump_fit.py, schematic |
| design: kp, bp, Ki, zeta, bandwidth, peaking | 1, 0.148, 2^-1, 1.06, 7.7 MHz, 1.2 dB | the loop's equations |
| transistor idl_pll, loop open, code 566 | -3.456 MHz off fv; vr 0.41613 V; div high 8.00 input cycles | transistor run (3.5 cycles), schematic |
| behavioural ring's i0, three runs | 2.10842 mA: +10.15 MHz; 2.09893 mA: +22.89 MHz (the second run's move had the wrong sign, fixed since); secant 2.11856 mA: -3.475 MHz | settling deck, loop open |
| beh_trans_codes (code 566) | -0.06 | settling deck against transistor run |
| TDC's vcm at the open-loop run's end | 0.163 V (not VDD/2: review L6, the TDC's branch) | settling deck |
| preset (open-loop offset + 9.3 codes, Q0 + 4.4 codes) | 581 | |
| type-I run at 581, 7 cycles | e -0.91, 0.21, -2.69, -5.66, -8.62, -11.44, -14.35 ps: 12.0 codes high; start code 569 | settling deck, pen high, code held |
| settling run, 48 cycles from e0 = +10 ps (first e +14.4 ps) | judged settled at 48 cycles by drift alone: tail mean -9.67 ps, drift -0.82 ps; TDC bit density 0.3125 (5 of 16), codes 561 to 564 (459 codes from the DAC's ends); `locked_settle = 0` (density) | settling run (ring and divider behavioural) |
| delta (UP less DN, tail) | -14.8 ps (budget 6 ps: not met) | settling run |
| spur | -45.8 dBc, printed as `spur_unlocked_dbc` (not locked) | settling run (behavioural ring's phase) |
| transistor run from code 563 (e0 placed +20 ps) | 10 divided edges in 10 cycles; e 27.4, 29.7, 31.1, 31.3, 30.2, 29.0, 26.5, 23.3, 19.4, 15.1 ps; UP outweighing DN by 99.4 ps over the first three cycles: `count_right = 1`, `right_sign = 1` | transistor run (idl_pll), 12 cycles |
| power | 1.80 mW | transistor run |
| `locked` | 0 (the settling run's density) | both runs |
| CPU | 2,815 s in all (settling run 953 s for 48 cycles, 42,290 points; transistor run 846 s, 24,206 points); 3,581 s of wall time | |

The time step: the settling deck ran its 196 ns at ff with trap, chgtol 1e-17 and a 20 ps
largest step; the first loop's "timestep too small" at 46 ns (2 ps step, default chgtol) did not
come back (doc/notes/loop-time-step.md).

Read again by the committed judge (the same run's waveforms; the TDC's bit and code read a
quarter cycle after ref, the tail settled only with the bit density within 1/2 +- 1/16): not
settled at 48 cycles, so under the committed bench the run would have gone on in blocks of 16
cycles, and static_error_ps would not be printed until it settled.

The TDC's bits: 0 for the first seven cycles while e was +14 to +11 ps (div late), where a
first-order delta-sigma TDC gives a density near 1/2 + e/(2 tau) = 0.72; the TDC's zero sits far
from the PFD's in the loop, as review L6 found (its vcm at 0.16 V); the loop cannot settle to e = 0
until the TDC's branch has mended it.
