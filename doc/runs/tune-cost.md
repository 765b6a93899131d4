# Run record: the tuning bench's cost (design review of the first loop, L7)

The tuning bench `tune` (bench/tune.py) must cost at most 300 s of CPU at each of its six sign-off
points (tt, ss, ff at 0 and 105 C), so that all benches together fit L7's 3 hours, keeping every
figure it prints within a stated tolerance and every check. All runs here are schematic
(transistors, no extraction), on this machine (8 cores, shared by four helpers; load average 5 to
8 during these runs, which lengthens each run's CPU time by about a fifth against an idle machine).

## Where the CPU went (CI run of 8ac3925, the bench of 790d4ea)

Read from the CI run's folders (each ngspice run's log, deck and file times) and one of its decks
run again by hand with `rusage all` (tt, 0 C, bands 24 to 31 at code 0, idle machine).

| point | cpu_seconds | time points, all transient runs | of which the first run (vr) | vbp check (operating point) |
|---|---|---|---|---|
| tt 0 C | 533 | 74,633 | 7,000 | 39 s, dynamic gmin stepping |
| tt 105 C | 531 | 68,854 | 7,000 | 87 s, source stepping |
| ss 0 C | 630 | 91,624 | 7,000 | 48 s, dynamic gmin stepping |
| ss 105 C | 620 | 85,575 | 7,000 | 87 s, source stepping |
| ff 0 C | 478 | 61,743 | 7,000 | 53 s, dynamic gmin stepping |
| ff 105 C | 427 | 57,697 | 7,000 | 41 s, dynamic gmin stepping |

- Nine transient runs a point: a first run (band 16 at both codes, 26 + 20 cycles of windows at
  0.75 of the estimate of f), then eight runs of one code and eight bands. Every time point sat at
  the largest step, 2.5 ps (a row count equal to stop time over step): the count is set by the
  simulated time, not by any edge. A point's window was 2 + 6 cycles of the estimate scaled by 0.9
  of the first run's least f over the estimate, so 9 to 10 true cycles at ss; each run added 12
  cycles of warm-up (a fifth of the rows).
- The deck by hand: 11,969 time points, 38,268 Newton iterations (3.2 a point, none rejected),
  62.2 s of CPU, of which 51.6 s loading devices (163 BSIM-CMG devices, 700 equations with each
  device's two internal nodes), 3.8 s factoring, 3 s in its operating point: 5.2 ms a time point.
- The vbp check's one operating point of seven copies (1,700 devices): 2,523 Newton iterations,
  83.5 s at tt, 105 C by hand, all of it gmin or source stepping. From a first guess at every node
  (the CI run's own answer) the same deck took 5 iterations and 1.8 s, with the same currents to
  0.01 nA.

## Tolerances (stated before the check)

Against the CI run of 8ac3925 at the same point: fmin_ghz and fmax_ghz within 0.1%; f at every
point within 0.15%, kc_bNN within 1%, overlap_pct within 0.5 point (the two benches read a run's
first points at different times after the ring's start, whose period settles over about 4 ns;
this reason was first written here as a slow drift of f, and corrected from the runs below);
vr_6g_v, vdd_minus_vr_6g_v within 1 mV;
vdd_minus_vr_min_v and source_margin_v within 2 mV; vbp_shift_codes within 0.01 code; clk_duty_pct
and clk_duty_min_pct within 0.3 point; clk_duty_max_pct: not comparable, as the CI run read it in
the buffer's start (doc/notes/tune-duty-buffer-start.md), checked instead against the settled
duty; f_settle_ppm under 1,000; every point at least 4 full cycles; the same point nearest 6 GHz.

## Attempt 1 at ci-cpu-budget (the tuning bench, 300 s a point)

Change (working tree on 790d4ea, not committed as run): a first run of three points (bands 0 and
31 at code 0, band 0 at code 1023) for vr at each code and a line of the period against the band;
four runs (each code, bands 0 to 7 and 8 to 31) with windows of 2 + 5 predicted cycles over 0.96,
the largest step a fiftieth of the group's fastest predicted cycle and at most 4 ps; the vbp check
from a first guess (two copies solved first). Run: `signoff sim signoff/inudriftlock.toml tune
--corner ss --out build/h-tune-ss`, 2026-12-21 04:49 UTC. Figures: cpu_seconds 282 / 290 (0 /
105 C); fmax -0.009% / +0.004%; f at band 16 +0.13% / +0.20% (after a step of all five band bits,
2 cycles of settling); clk_duty_max_pct +1.4 points; f_settle_ppm 771 / 1,619. Short: too little
margin under 300 s, and f after the large band steps still moving.

## Attempt 2 at ci-cpu-budget

Change: the buffer's coupled node held in the operating point at its running level (`.ic
v(xbuf.a)`), so that the runs could start with a short warm-up. Run: as attempt 1, 05:08 UTC.
Figures: cpu_seconds 314 at 0 C (its figures not compared); none at 105 C: the operating point of the run of bands 0 to 7 at code 1023 failed (gmin
and source stepping), and with a first guess at every node too (05:08 UTC, bands 8 to 31 at code
0). Short: the bench stopped.

## Attempt 3 at ci-cpu-budget

Change: o3 held in the operating point at the level that leaves the buffer's coupling capacitor at
its running charge, in place of o1 held low. Run: as attempt 1, 05:11 UTC. Figures: cpu_seconds
370 / 363 (every operating point by source stepping, slowly); fmax +0.21% / +0.35%. Short: over
300 s, and band 0's f moved (the ring's start from mid-level moves vr).

## Attempt 4 at ci-cpu-budget

Change (commit ddefed4): o1 held as before; one more settling cycle for each band bit beyond two
that a step changes; windows over 0.99 (the line never fell below a band's period); 1.75 cycles of
settling; the vbp check's guess from one copy. Run: as attempt 1, 05:22 UTC. Figures:
cpu_seconds 320 / 308; fmax -0.003% / +0.009%; f within 0.07% at every point; clk_duty_pct +0.36 /
+0.16; clk_duty_max_pct +1.7. Short: over 300 s.

## Attempt 5 at ci-cpu-budget

Change (commit 26f41bd): f counted on whichever ring node's rising or falling crossings has the most
full cycles in the window, so a window of 4.4 predicted cycles holds 4 (was 5); 1.25 cycles of
settling; the first run's windows of 5 estimated cycles. Run: as attempt 1, 05:29 UTC. Figures:
cpu_seconds 225 / 218; fmax +0.006% / +0.023%; f within 0.11% (band 16, 105 C); clk_duty_pct +0.42
/ +0.23; clk_duty_max_pct +2.5. Short: the duty at a run's first points, read 1.4 to 2 ns into the
run, before the buffer had settled (the note).

## Attempt 6 at ci-cpu-budget

Change (commit c786f18): each run's first point waits 6 ns (four of the buffer's time constants);
two more settling cycles for each band bit beyond two that a step changes. Run: as attempt 1, 05:34
UTC. Figures: cpu_seconds 280 / 264; fmax -0.056% / -0.068%; clk_duty_pct +0.01 / +0.03;
clk_duty_max_pct 51.26 / 51.00% (settled; the CI run's 54.77 / 55.10% were read in the buffer's
start). Short: little margin under 300 s.

## Attempt 7 at ci-cpu-budget

Change (commit 7e4f09d): one, three and five more settling cycles after a step of three, four and
five band bits (was two, four and six). Runs: `signoff sim ... tune --corner ss --out
build/h-tune-ss`, 05:40 UTC (load average 5.4 rising to 8.7), then `--corner tt`, 05:46 UTC.
Figures: ss cpu_seconds 310 / 298; fmax -0.056% / -0.068%; f within 0.082% at every point; kc
within 0.28%; overlap +0.16 / +0.41 point; clk_duty_pct +0.02 / +0.05; clk_duty_max_pct 51.26 /
51.00% (settled); tt 105 C cpu_seconds 260, fmax -0.056%. tt 0 C: the first run found no
operating point and the bench stopped (doc/notes/tune-op-start.md). Short: over 300 s at ss, 0 C
on a machine loaded to 8.7, and the stop at tt, 0 C.

## Attempt 8 at ci-cpu-budget

Change (commit 23c136d): 4.5 ns (was 6) before a run's first point; one cycle of settling (was
1.25); a count window of 4.3 predicted cycles (was 4.4; the crossings' largest gap is 0.27 of a
period). Not run at a sign-off point: its first run is the one that stopped at tt, 0 C.

## Attempt 9 at ci-cpu-budget

Change (commit e0276f7): attempt 8, and a run whose operating point fails starts again from the
bias's nodes as a first guess (from the vbp check, which now runs first); the first run then with
vr 2 mV higher too. The run of record below, at all six points.

## The run of record (commit e0276f7, the six sign-off points)

    signoff sim signoff/inudriftlock.toml tune --corner tt --out build/h-tune-tt
    signoff sim signoff/inudriftlock.toml tune --corner ss --out build/h-tune-ss
    signoff sim signoff/inudriftlock.toml tune --corner ff --out build/h-tune-ff

2026-12-21, one after another from 05:55 to 06:09 UTC (each runs its two temperatures side by
side, one ngspice process each), load average 6.4 to 8.1 on the 8 cores. Schematic. Each cell:
the CI run of 8ac3925 / this run.

| figure | tt 0 C | tt 105 C | ss 0 C | ss 105 C | ff 0 C | ff 105 C | tolerance |
|---|---|---|---|---|---|---|---|
| cpu_seconds | 533 / 285 | 531 / 272 | 630 / 260 | 620 / 245 | 478 / 276 | 427 / 230 | 300 s |
| fmin_ghz | 2.5484 / 2.5481 (-0.012%) | 2.8053 / 2.8050 (-0.011%) | 2.0059 / 2.0058 (-0.005%) | 2.1700 / 2.1698 (-0.009%) | 3.2652 / 3.2652 (+0.000%) | 3.6189 / 3.6188 (-0.003%) | 0.1% |
| fmax_ghz | 8.0355 / 8.0314 (-0.051%) | 8.5020 / 8.4980 (-0.047%) | 6.7425 / 6.7395 (-0.044%) | 7.0243 / 7.0202 (-0.058%) | 9.4767 / 9.4689 (-0.082%) | 10.0723 / 10.0645 (-0.077%) | 0.1% |
| overlap_pct | 39.1 / 39.19 | 39.25 / 39.54 | 30.56 / 30.76 | 29.98 / 30.32 | 47.65 / 47.57 | 47.71 / 47.82 | 0.5 point |
| vr_6g_v | 0.4402 / 0.4402 | 0.4413 / 0.4413 | 0.4597 / 0.4597 | 0.462 / 0.4621 | 0.4225 / 0.4225 | 0.4213 / 0.4212 | 1 mV |
| vdd_minus_vr_6g_v | 0.2598 / 0.2598 | 0.2587 / 0.2587 | 0.2053 / 0.2053 | 0.203 / 0.2029 | 0.3125 / 0.3125 | 0.3137 / 0.3138 | 1 mV |
| vdd_minus_vr_min_v | 0.2199 / 0.22 | 0.2282 / 0.2282 | 0.1633 / 0.1633 | 0.1718 / 0.1718 | 0.2756 / 0.2756 | 0.2846 / 0.2846 | 2 mV |
| source_margin_v | 0.1136 / 0.1136 | 0.0858 / 0.0858 | 0.048 / 0.048 | 0.018 / 0.018 | 0.1772 / 0.1773 | 0.1527 / 0.1528 | 2 mV |
| clk_duty_pct | 52.12 / 51.4 | 51.04 / 51.08 | 50.82 / 51 | 50.58 / 50.63 | 51.18 / 51.26 | 51.3 / 51.26 | 0.3 point |
| clk_duty_min_pct | 50.93 / 50.9 | 50.94 / 50.95 | 50.65 / 50.62 | 50.53 / 50.54 | 51.12 / 51.14 | 51.21 / 51.19 | 0.3 point |
| clk_duty_max_pct | 54.12 / 51.5 | 54.78 / 51.37 | 54.77 / 52.06 | 55.1 / 51.74 | 53.6 / 51.39 | 54.27 / 51.36 | (see below) |
| vbp_shift_codes | 0.005 / 0.006 | 0.208 / 0.208 | 0.005 / 0.005 | 0.191 / 0.191 | 0.006 / 0.006 | 0.227 / 0.227 | 0.01 code |
| f_settle_ppm | 263 / 233 | 354 / 507 | 225 / 400 | 334 / 547 | 217 / 414 | 431 / 503 | under 1,000 |
| step_reruns | 0 | 0 | 0 | 0 | 1 | 0 |  |
| kc_bNN, largest change | 0.13% | 0.32% | 0.27% | 0.35% | 0.25% | 0.26% | 1% |
| f, largest change at a point | -0.057% (b8, 1023) | -0.062% (b8, 1023) | -0.044% (b0, 1023) | +0.073% (b16, 0) | -0.083% (b0, 1023) | -0.077% (b0, 1023) | 0.15% |
| ring current, largest change at a point | -0.028% | -0.014% | -0.010% | +0.020% | -0.047% | -0.035% | |
| full cycles counted a point | 4 | 4 | 4 | 4 | 4 | 4 | at least 4 |

Every point is within its tolerance but these:

- clk_duty_max_pct (band 0, code 1023, the first point of a run in both benches) is 2.6 to 3.4
  points lower: the CI run read it 2 to 3 ns after the ring's start, while the buffer's self-bias
  was still settling from the operating point; this run waits 4.5 ns, where the duty is within
  about 0.5 to 1 point of settled (doc/notes/tune-duty-buffer-start.md). The CI run's values
  were not the buffer's running duty.
- clk_duty_pct at tt, 0 C is 0.72 point lower: the point nearest 5 GHz there is band 8 at code 0,
  also a run's first point in both benches: the CI run's 52.12% stood 1.0 point above its two
  neighbours' (51.06, 51.27%), this run's 51.40% 0.3 point above (51.08, 51.26%).

Also:

- fmax_ghz is 0.044 to 0.082% lower at every point: band 0 at code 1023 is a run's first point;
  the ring's period is 0.8% short in its first cycle after the start and settles to 0.07% by 2 ns,
  0.02% by 3 to 4 ns (band 0, ss, 0 C, this run), so the CI run, 2 to 3 ns in, read f about 0.05%
  high. fmin_ghz (band 31, the last point of a run) moved by 0.012% at most.
- f_settle_ppm rose from 217 to 431 to 233 to 547: each count is 4 cycles (was 5 to 7), so its
  halves are 2 cycles each, and the largest is after the steps of many bits.
- ff, 0 C: the run of bands 8 to 31 at code 0, at a largest step of 3.28 ps, stopped at 6.17 ns
  ("timestep too small", trouble with node pbr) and was run again at 2.5 ps (step_reruns = 1;
  its cost is in the 276 s). tt, 0 C: the first run found no operating point and started again
  from the bias's nodes guessed (doc/notes/tune-op-start.md; in the 285 s).

Result: at most 285 s a point (tt, 0 C), 1,568 s for the six points against 3,219 s in the CI run,
so the row's share for the tuning bench is met on this machine under this load; the sum of all
benches (ci-cpu-budget) is the lead's CI run. The vbp check's operating point now costs about 3 to
8 s a point (was 39 to 87 s); a transient run costs about 6 to 7.5 ms a time point under this
load (5.2 ms idle).

doc/plots/tuning.png is drawn from this run's table at tt, 0 C (`python3 bench/plot_tune.py
build/h-tune-tt/spec/tune/tt_temp_0/tune.csv doc/plots/tuning.png`).

Not run: a 2 ps reference at the new windows (the comparison is against the CI run's 2.5 ps
bench, itself within 0.04% of 2 ps runs at tt); the importers' functions (measure, measure_many,
nearest), which keep the earlier runs and were not changed in method.
