# Run record: tuning bench `tune`, typical process (schematic)

Cells: idl_ring, idl_bias, idl_dac, idl_buf (clk_out into BUFx12f_ASAP7_75t_R plus 5 fF, odiv into
idl_div23_tspc dividing by 2), iref 10 uA through a PMOS mirror; band and code bits from PWL steps
through 2 kohm. All 32 bands at DAC codes 0 and 1023 in one continuous transient per code and eight
bands (one operating point each, vr held there at the value a short first run measured), a largest
step of 2.5 ps, f from every full cycle of o1 after two cycles of settling (6 to 8 counted);
clk_out's duty averaged over the same cycles. The bench's check of vbp (design review of the first
loop, L2): one operating point of the bias with the DAC, the TDC and the pump at each kp attached
against the bias alone. Design: commit "Tuning bench: one continuous run per code ..." (ring unit
11.5 fF, fixed load 100 fF, Cvr 200 fF, DAC diode 13 fins, I0 1200 fins at 1.5 uA a fin).

## Command

    signoff sim signoff/inudriftlock.toml tune --corner tt --out build/biasrange-tune-tt

(2026-12-21, both temperatures side by side, one ngspice process each, on a machine running other
benches: load average about 8 on 8 cores.) The windows were then sized from the estimate's F_LOW
(0.75); the bench now sizes them from its first run's measured f (F_MARGIN 0.9), which shortens
them and leaves the figures' method as it was.

    python3 bench/plot_tune.py build/biasrange-tune-tt/spec/tune/tt_temp_0/tune.csv doc/plots/tuning.png

## Figures (tt process, VDD 0.70 V, cscale = rscale = 1; schematic)

| figure | 0 C | 105 C |
|---|---|---|
| fmin_ghz (band 31, code 0) | 2.5484 | 2.8053 |
| fmax_ghz (band 0, code 1023) | 8.0348 | 8.5005 |
| overlap_pct (least, adjacent bands; bands 0 and 1) | 39.19 | 39.32 |
| vr_6g_v (point nearest 6 GHz) | 0.4402 | 0.4413 |
| vdd_minus_vr_6g_v | 0.2598 | 0.2587 |
| vdd_minus_vr_min_v (VDD less vr's top, whole sweep) | 0.2199 | 0.2282 |
| source_margin_v (I0 and DAC sources, Vsd - vdssat, instant by instant) | 0.1136 | 0.0858 |
| f_settle_ppm (largest change of f between a count's halves) | 188 | 345 |
| clk_duty_pct (clk_out, point nearest 5 GHz) | 51.64 | 51.00 |
| clk_duty_min_pct / clk_duty_max_pct (all 64 points) | 50.94 / 53.44 | 50.91 / 53.27 |
| vbp_shift_codes (largest I0 + DAC shift with the pump and TDC on vbp/vbn) | 0.006 | 0.208 |
| kc_b00_mhz_per_ua | 2.8314 | 2.5187 |
| kc_b10_mhz_per_ua | 1.8954 | 1.7520 |
| kc_b31_mhz_per_ua | 1.0679 | 1.0017 |
| cpu_seconds (bench and its ngspice runs) | 606 | 587 |

From tune.csv at 0 C: ring current 1.808 mA at code 0 and 2.050 mA at code 1023 (band 0), so the
DAC's LSB is about 237 nA in the ring (the vbp check's full-scale current into a diode gives 255
nA at 0 C, 287 nA at 105 C); the DAC step at band 0 is about 0.72 MHz (under the plan's 1 MHz). The
least source margin is at band 31, code 1023 (vr's ripple is largest at the slowest band). Each
point counted 6 to 7 full cycles (0 C) and 7 to 8 (105 C).

vbp check at 105 C (codes of the DAC's LSB): DAC alone and TDC: 0.000; pump kp = 00: I0 -0.052,
DAC -0.156; kp = 01: -0.055, -0.114; kp = 10: -0.058, -0.114; kp = 11: -0.061, -0.073. At 0 C every
shift is under 0.006 codes.

## Second run, the bench as committed (windows from the first run's f)

The same command, 2026-12-21 (after the ff run), into build/biasrange-tune-tt (the first run's
folder kept aside). Schematic.

| figure | 0 C | 105 C |
|---|---|---|
| fmin_ghz | 2.5484 | 2.8053 |
| fmax_ghz | 8.0355 | 8.5020 |
| overlap_pct | 39.10 | 39.24 |
| vdd_minus_vr_6g_v / vdd_minus_vr_min_v | 0.2598 / 0.2199 | 0.2587 / 0.2282 |
| source_margin_v | 0.1136 | 0.0858 |
| f_settle_ppm | 263 | 360 |
| clk_duty_pct (point nearest 5 GHz) | 52.11 | 51.03 |
| clk_duty_min_pct / clk_duty_max_pct | 50.93 / 54.11 | 50.93 / 54.77 |
| vbp_shift_codes | 0.006 | 0.208 |
| kc_b00 / kc_b10 / kc_b31 (MHz/uA) | 2.8306 / 1.8945 / 1.0680 | 2.5197 / 1.7518 / 1.0017 |
| cpu_seconds | 581 | 519 |

f moved by at most 0.01% from the first run. The duty at the point nearest 5 GHz moved from 51.64
to 52.11% at 0 C with fewer cycles averaged (6 to 7 before); the cycle-to-cycle spread of the duty was not
examined, so take the figure as good to about half a point; the fastest bands read up to 0.9
points high against 2 ps runs (above).

## Against 2 ps runs (the bench's accuracy, design review of the first loop, L7)

The bench's functions run by hand on the tt 0 C run's own header and cells (2026-12-21), with the
largest step at 2 ps, 6 cycles of settling and 12 counted (13 to 14 full cycles), against the
bench's own figures from the run above (2.5 ps, 2 and 6 to 7 cycles). Schematic.

| points | f: bench against 2 ps | ring current | clk_out duty |
|---|---|---|---|
| bands 0 to 7, code 1023 (8.04 to 5.72 GHz) | -0.025 to -0.039% | within 0.02% | band 0: 53.44 against 52.58%; band 1: 51.84 against 51.21%; bands 3 to 7 within 0.2 points |
| bands 24 to 31, code 0 (2.99 to 2.55 GHz) | -0.003 to -0.009% | within 0.01% | within 0.07 points |

So f agrees within 0.04% (the aim: 0.2%). The duty reads up to 0.9 points high at the fastest bands
(above 7 GHz, outside the plan's range) with the bench's 2.5 ps step; at 5 GHz, where the figure
clk_duty_pct is taken, it agrees within 0.05 points. The two 2 ps runs cost 411 and 417 s of CPU
for 8 points each (with their first runs), about 52 s a point against the bench's 9 s.

## Cost

cpu_seconds (the bench's process and its ngspice runs, user + system) at each point: tt 606 / 587
s, ss 582 / 542 s, ff 517 / 494 s (0 / 105 C; tt and ss with the windows from F_LOW, ff with the
windows from the first run's f), so about 3,330 s for the six sign-off points, against about an
hour a point before. Over the target of 300 s a point: the 2.5 ps step cap (doc/notes/
ring-bench-time-step.md) sets the count of time points (86,021 in the tt 0 C run's nine ngspice runs, 61,743 at ff 0 C
with the shorter windows), and each costs about 6 to 7 ms for the bench's 140 BSIM-CMG devices on this loaded machine; the vbp check's operating
point adds 20 to 80 s (source stepping at ff).

## Earlier record (first loop, kept for comparison)

The first bench (a separate ngspice run for each point from its own operating point, 12 + 16
cycles, 2 ps largest step) gave at tt 0 / 25 / 105 C: fmin 2.9061 / 2.9595 / 3.1674 GHz, fmax
7.3578 / 7.4406 / 7.7767 GHz, overlap 44.19 / 44.06 / 43.84%, source margin 0.0851 / 0.0776 /
0.0548 V, duty 50.55 / 50.51 / 50.58%, 544 / 600 / 896 s of wall time with four runs at a time
(about an hour of CPU a point, design review of the first loop, L7), with the ring, DAC and bias
of the first loop; its I0 was read before I0's gate filter had settled
(doc/notes/bias-filter-start.md).

## Not run

25 C (sign-off runs 0 and 105 C); the DAC's monotonicity code by code (only codes 0 and 1023 are
swept); `nearest`, which other benches import, was not run in this record.

## Later: the cheaper sweep

Since commit e0276f7 the bench runs a cheaper sweep (design review of the first loop, L7); its
figures at this corner, against the CI run of 8ac3925, are in doc/runs/tune-cost.md.

## The importers' operating-point retry (commit 2440ef7): the bench unchanged at tt, 0 C

The retry of a run whose operating point fails is now the shared runner's, so the importers'
runs (measure_many, the loop bench's tuning fit) have it too (doc/notes/loop-ratios-fit-op.md);
the bench's sweep passes its own starts as before. Check at one point, schematic:

    signoff sim signoff/inudriftlock.toml tune --corner tt --at temp=0 -j 1 --out build/h-tune-tt0

(2026-12-21 09:53 to 09:59 UTC, commit 2440ef7, beside three other ngspice runs of this task and
four of other work: load average 5 to 7 on 8 cores.) Against the CI run of a50a664 at tt, 0 C
(its command.log): every printed figure the same (fmin_ghz 2.5461, fmax_ghz 8.0322, overlap_pct
39.38, the 32 kc_bNN, vr_6g_v 0.4402, vdd_minus_vr_min_v 0.2194, source_margin_v 0.1127,
f_settle_ppm 407, clk_duty_pct 51.36, vbp_shift_codes 0.006, step_reruns 0); tune.csv the same
in every row but the temperature's spelling (0.0 for 0); the seven decks the same text (paths
aside); each run's raw file the same number of time points (3,377, 4,362, 11,646, 4,522, 11,619)
and the same last 4,000 bytes. cpu_seconds 241 here against 197 in the CI run: the same runs on
a busier machine (no run started again here: no TAG_op0.log).
