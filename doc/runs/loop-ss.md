# Run record: loop bench at the slow corner

## Fourth pass: the transistor run's start (open items loop-trans-div-start and loop-trans-pump)

Run `signoff sim signoff/inudriftlock.toml loop --corner ss --out build/h-loop-ss` on branch
h-agree, commit b271d6b, 2026-12-21, started 10:21 UTC, ended 11:04 UTC, beside the tt run on a
machine shared with three more helpers. ss: 0.665 V, 105 C, N = 24 (6.0 GHz), cscale = rscale =
1.15. Schematic; the settling run's ring and divider behavioural, the transistor run the whole
idl_pll.

### Attempt 5 at agree (ss): the divider's state set, the PFD after 7 open cycles, the model from the run's own ring

Change: the closed transistor deck sets every divider cell's nodes to the open-loop run's at
time 0 (at ss all at a rail; the final commit be0d02f starts both decks from a stated state
instead, doc/notes/loop-trans-div-start.md); the PFD and the logic start after 7 open cycles
(was 2), and the model compared with the transistor run takes the ring's frequency from the
run's last open cycle at its own code (doc/notes/loop-trans-ring-start.md, loop-trans-pump.md).

| quantity | value | run |
|---|---|---|
| fits, design | band 2, code 389, Kc 2.198 MHz/uA, DAC step 225.0 nA; kp 1, bp 0.1273, tau 42.4 ps, Ki 2^-1; Q0 0.78 fC (+0.9 codes) | as in the CI run of a50a664 |
| transistor idl_pll, loop open, code 389 (3.5 cycles) | -5.987 MHz off fv | transistor run |
| type-I run, start code | code 400: e 0.10 to 0.27 ps, -0.21 codes; start code 400 | settling deck |
| settling run | 48 cycles, settled, locked; tail mean -0.29 ps, bit density 0.4375, codes 400 to 401 | settling run |
| transistor run, loop open at code 400, cycles 2 to 6 | -164, -214, -243, -271, -278 ppm from N x fref, then -280 over the last open cycle (`trans_open_drift_ppm = -2.1`); lock 2.53 codes above (`trans_standing_codes`) | transistor run |
| transistor run from code 400 (placed +20 ps) | e 20.68, 20.18, 19.36, 18.53, 17.85, 17.14, 16.07, 15.54, 14.70, 13.64 ps; `count_right = 1`, `right_sign = 1`, `locked = 1`; power 1.524 mW | transistor run (idl_pll) |
| agree: settling run, 32 cycles | 12.4% (largest difference -1.27 ps at cycle 11) | model against settling run |
| agree: transistor run, 10 cycles | model 20.30 falling to 9.64 ps against the run's 13.64: -4.24 ps at cycle 8, 20.5% | model against transistor run |
| `agree_pct` | **20.52** (limit 20: missed) | both |
| CPU | **2,404 s** (`cpu_seconds`): settling run 758 s, transistor run 945 s (17 cycles, 34,239 points; 642 s for 12 cycles in the CI run of a50a664) | |

The transistor run started as placed and fell every cycle (it held near 18 ps in the CI run).
The model still falls faster: 0.8 to 1.5 ps a cycle against the run's 0.5 to 1.1. At e = 20 ps
the pump's charge is below its slope near e = 0 times e (the slope is measured at +-4 ps, and the
charge above a few ps grows nearer the DC current: doc/notes/loop-pump-slope.md), and 12% of a
pulse's charge does not reach either ring (pump-ip-share, doc/notes/loop-trans-pump.md). The
ring's open-loop level at code 400 was -280 ppm here and -410 ppm in the by-hand rerun of the CI
deck: the floating band plates' start moves it by about 1.5 codes from one deck to another.
Not rerun at ss with the final commit be0d02f (the stated divider state in both decks): the
deadline; at ss the copied state had every node at a rail, as the stated one does.

## Third pass: the decks' start (InuDriftLock: design review of the first loop, L3, L4, L7)

Each run `signoff sim signoff/inudriftlock.toml loop --corner ss --out build/h-loop-ss` on branch
h-loop, 2026-12-21, the three corners side by side on a machine shared with three more helpers.
ss: 0.665 V, 105 C, N = 24 (6.0 GHz), cscale = rscale = 1.15. Schematic; the settling run's ring
and divider behavioural, the transistor run the whole idl_pll. CPU is the bench's `cpu_seconds`.

### Attempt 1 at lock, static_error, ref_spur (ss), and at agree: the decks' start mended

Change (commit 8cf7263): the TDC gate's latches cleared, the DAC at the start code and the
transistor decks' vr at the running ring's value in the operating point, div placed from the
open-loop run's first edge (doc/notes/loop-dac-start.md, agree-start-drift.md); gear at ff.
Started 04:57:35 UTC, ended 05:34 UTC.

| quantity | value | run |
|---|---|---|
| transistor idl_pll, loop open, code 388 | -6.573 MHz off fv (-48.278 MHz in the CI run of 8ac3925, whose ring was still speeding up) | transistor run, 3.5 cycles |
| behavioural ring, one open-loop run | -5.241 MHz: +2.76 codes from the transistor ring (at most 3) | settling deck, loop open |
| type-I run at preset 401, 7 cycles | e 0.19, -0.83, -1.67, -2.41, -3.11, -3.66, -4.23 ps; code's error each cycle +2.9, +3.0, +3.1, +2.9, +3.2 codes: start code 398 | settling deck, pen high, code held |
| settling run from 398, e0 stated 10 ps (first e 10.38 ps) | settled in its first block (32 cycles): tail mean +0.57 ps, drift -0.85 ps, bit density 0.5000, codes 398 to 398; `locked_settle = 1` | settling run |
| static error; delta; spur | 0.57 ps; +1.07 ps; -53.4 dBc | settling run (spur from the behavioural ring's phase) |
| transistor run from code 398 (e0 placed +20 ps) | ten divided edges; e 17.95, 17.52, 17.54, 18.06, 18.68, 19.13, 19.74, 20.29, 20.47, 20.96 ps; UP outweighing DN by 71.7 ps over three cycles: `count_right = 1`, `right_sign = 0` (e grew) | transistor run (idl_pll) |
| power | 1.543 mW | transistor run |
| `locked` | 0 (the transistor run) | both runs |
| agree: settling run, 32 cycles | model from code 398 and the run's first e 10.38 ps: largest difference -1.51 ps at cycle 16, 14.6% | model against settling run |
| agree: transistor run, 10 cycles | model from 17.95 ps: 17.67 falling to 9.17 ps, the run rising to 20.96: -11.79 ps at cycle 9, 65.7%; `agree_pct = 65.66` | model against transistor run |
| CPU | 2,188 s: settling run 676 s (32 cycles, 25,765 points), transistor run 834 s (24,181 points), the fits, open-loop runs, type-I run and model runs 679 s | |

Why the transistor run fell short: its ring at code 398 ran 3.3 MHz slow with the loop open
(clk_out over its second cycle), where the settling deck's ring held fv there: the behavioural
fit was left 2.76 codes fast (inside the check's 3, one open-loop run), and the proportional
path's pulses moved the transistor ring's frequency by about 3 MHz where the pump's fit gives
about 4.6 MHz (its vr rose 54 uV where the pump's net 24 ps a cycle gives about 160 uV; the open
item pump-ip-share). So e grew slowly instead of falling. Change for attempt 2: the i0 fit goes
on to 1 code, and the transistor run starts at the settled code moved by the fit's rest.

### Attempt 2 at lock, static_error, ref_spur (ss) and agree: stopped at its type-I run

Change (commit 97d0f81): the DAC's start code forced at the bridges' inputs until 40 ps, both
sides of the gate's latches set by `.ic`, the i0 fit to 1 code (two open-loop runs: -5.219, then
-6.400 MHz, +0.30 codes from the transistor ring at -6.545 MHz), the transistor run's start code
moved by the fit's rest. Started 05:41:03 UTC; the type-I run stopped at 63.6 ps with "timestep too
small" (the start's numerics, doc/notes/loop-dac-start.md). No figure.

### Attempt 3 at lock, static_error, ref_spur (ss) and agree: locked (commit 46e2836)

Change: the settling decks at a 10 ps largest step, the gate's latches set through qb alone (the
start's numerics, doc/notes/loop-dac-start.md). Started 06:17:09 UTC, ended 06:53:48 UTC.

| quantity | value | run |
|---|---|---|
| transistor idl_pll, loop open, code 388 | -6.545 MHz off fv; vr 0.45209 V; div high 8.02 input cycles | transistor run, 3.5 cycles |
| behavioural ring, two open-loop runs | -5.217, then -6.402 MHz: +0.30 codes from the transistor ring | settling deck, loop open |
| type-I run at preset 401, 5 cycles | e 0.13, -0.09, -0.25, -0.42, -0.54 ps; code's error +0.5, +0.6, +0.5 codes: start code 400 | settling deck |
| settling run from 400 (first e 10.33 ps) | first block (32 cycles): tail mean 0.73 ps, drift -1.26 ps, not settled; second (48 cycles): tail mean +0.56 ps, drift +0.73 ps, bit density 0.4375, codes 400 to 401: settled | settling run |
| static error; delta; spur | **0.56 ps**; +0.96 ps; **-53.7 dBc** | settling run |
| transistor run from code 400 (e0 placed +20 ps) | e 18.03, 17.01, 16.39, 16.26, 16.34, 16.23, 16.41, 16.46, 16.12, 16.31 ps; UP-DN 69.8 ps: `count_right = 1`, `right_sign = 1` (e fell 1.7 ps and then held near 16.3 ps) | transistor run (idl_pll) |
| power | 1.543 mW | transistor run |
| `locked` | **1** | both runs |
| agree | settling run 11.8% (-1.22 ps at cycle 12); transistor run 59.5% (the model falls to 5.58 ps): `agree_pct = 59.49` | model against both runs |
| CPU | **2,195 s**: settling run 924 s (48 cycles, 45,992 points), transistor run 662 s (24,212 points); fits from 06:17:09 to 06:19:43 UTC of wall time | |

The transistor run holds e near 16 ps from its fourth cycle: its ring answers the pump's pulses
with about a third of the model's correction, so the proportional path balances a ring a little
slow at e = 16 ps where the model's reaches 5.6 ps. The row's check (ten right edges, UP over DN
with e > 0, |e| smaller at the end) passes; the agree row does not.
## Second loop (superseded by the section above)

Bench `loop` (model/idl_model.py loop, decks in bench/loop_decks.py) through sign-off:

    signoff sim signoff/inudriftlock.toml loop --corner ss --out build/loop-ss     (2026-12-21)

ss: 0.665 V, 105 C, N = 24 (6.0 GHz), cscale = rscale = 1.15. Schematic (transistors; nothing is
drawn). Started at 00:45 UTC at the committed bench of that hour (commit c1d5fd0's model, with the
i0 move's sign fixed), on a machine shared with seven more helpers' benches. Not run to its end:
the whole bench takes about an hour of CPU a corner here (tt: 3,751 s), and the run was stopped by
its own process ids before the project's deadline, during its settling run's third block. The
first e was +31 ps where +10 ps was stated (the type-I run's first e was +6 ps with 0 stated);
the cause was not examined; each run measures its own e. No row at ss is judged
from it.

| quantity | value | run |
|---|---|---|
| band, code nearest 6.0 GHz; Kc; DAC step | band 1, code 792 (6.0001 GHz); 2.139 MHz/uA; 165.5 nA | tuning deck's measure, schematic |
| pump at kp = 1: DC current; charge slope; Q0 at kp = 2 (I0 on the node) | 158.7 uA; 337.5 uA; +0.82 fC a cycle (+1.2 codes) | bench/pump_fit.py, schematic |
| tau | 49.7 ps (+24% of 40 ps: the edge of the plan's 25%) | bench/pump_fit.py, schematic |
| design: kp, bp, g, Ki, zeta, bandwidth, peaking | 2, 0.136, 0.236 ps, 2^-1, 1.40, 6.5 MHz, 0.8 dB | the loop's equations |
| transistor idl_pll, loop open, code 792 | -38.50 MHz off fv (109 codes slow); vr 0.45340 V; div high 8.02 input cycles | transistor run (3.5 cycles), schematic |
| behavioural ring's i0, three runs | 1.85517 mA (tuning deck): -55.89 MHz; 1.84704 mA: -40.86 MHz; secant 1.84575 mA: -38.498 MHz | settling deck, loop open |
| beh_trans_codes (code 792) | -0.01 | settling deck against transistor run |
| TDC's vcm at the open-loop run's end | 0.153 V (review L6, the TDC's branch) | settling deck |
| preset: 792 + 108.8 - 1.2 | 899 (108 codes from the top of [16, 1007]) | |
| type-I run at 899, 7 cycles | e 5.96, 7.82, -0.06, -10.62, -20.94, -31.23, -40.89 ps: 47.6 codes high (each cycle 28.9, 44.8, 49.8, 55.7, 59.0); start code 851 | settling deck, pen high, code held |
| settling run from 851, e0 stated +10 ps (first e +31.0 ps) | every fourth cycle e/code: 31.0/851, 25.7/852, 14.3/852, 5.0/853, -1.9/852, -6.0/852, -8.6/852, -10.6/851, -11.6/851, -12.6/850, -12.8/850, -13.0/849; blocks to 32 and 48 cycles: tail mean -7.79, -12.65 ps, drift -7.52, -0.75 ps, bit density 0.4375, 0.3125: not settled; stopped during its third block (01:20 UTC) | settling run (ring and divider behavioural) |

The transistor ring at the fitted code ran 109 codes slow at ss, where the tuning deck's fit put
5.99 GHz there: the fit from the transistor idl_pll's own run (review L1) moved the preset by that
much, and the type-I run's estimates grew with e (29 to 59 codes), as at tt and ff: the pump's
charge is not linear in e beyond a few ps (doc/notes/loop-pump-slope.md) and the loop's charge
at e = 0 builds slowly (doc/notes/loop-pump-q0.md).
