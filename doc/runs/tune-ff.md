# Run record: tuning bench `tune`, fast process (schematic)

The design as in doc/runs/tune-tt.md. The bench as there, but with the windows sized from its
first run's measured f (F_MARGIN 0.9; commit "Ring, DAC, bias comments for the new sizes; ...");
the figures' method is the same.

## Command

    signoff sim signoff/inudriftlock.toml tune --corner ff --out build/biasrange-tune-ff

(2026-12-21, both temperatures side by side, one ngspice process each, on a machine running other
benches.)

## Figures (ff process, VDD 0.735 V, cscale = rscale = 0.85; schematic)

| figure | 0 C | 105 C | plan |
|---|---|---|---|
| fmin_ghz (band 31, code 0) | 3.2652 | 3.6189 | <= 3.8 |
| fmax_ghz (band 0, code 1023) | 9.4767 | 10.0722 | >= 6.3 |
| overlap_pct (least, adjacent bands) | 47.65 | 47.71 | >= 25 |
| vr_6g_v (point nearest 6 GHz) | 0.4225 | 0.4213 | |
| vdd_minus_vr_6g_v | 0.3125 | 0.3137 | |
| vdd_minus_vr_min_v (VDD less vr's top, whole sweep) | 0.2756 | 0.2846 | |
| source_margin_v (I0 and DAC sources, Vsd - vdssat, instant by instant) | 0.1772 | 0.1527 | >= 0 |
| f_settle_ppm | 217 | 403 | |
| clk_duty_pct (point nearest 5 GHz) | 51.17 | 51.30 | 45 to 55 |
| clk_duty_min_pct / clk_duty_max_pct (all 64 points) | 51.10 / 53.58 | 51.20 / 54.25 | |
| vbp_shift_codes | 0.006 | 0.227 | < 1 |
| kc_b00_mhz_per_ua | 2.9838 | 2.6353 | |
| kc_b10_mhz_per_ua | 2.0973 | 1.9215 | |
| kc_b31_mhz_per_ua | 1.2433 | 1.1608 | |
| cpu_seconds | 517 | 494 | |

vbp check at 105 C (codes): pump kp = 00: I0 -0.046, DAC -0.181; kp = 01: -0.048, -0.133; kp = 10:
-0.049, -0.133; kp = 11: -0.050, -0.085; DAC alone and TDC: 0.000. At 0 C every shift is under
0.006 codes. The check's operating point needed source stepping here (gmin stepping failed) and
took about 80 s of the bench's CPU time at each temperature.

## Earlier record (first loop, CI run)

fmin 3.69 / 4.06 GHz (105 C missed 4.0), fmax 8.74 / 9.30 GHz, overlap 51.7%, duty 50.9% (README
of the first loop, CI run).

## Later: the cheaper sweep

Since commit e0276f7 the bench runs a cheaper sweep (design review of the first loop, L7); its
figures at this corner, against the CI run of 8ac3925, are in doc/runs/tune-cost.md.
