# Run record: tuning bench `tune`, slow process (schematic)

The bench and design as in doc/runs/tune-tt.md (the same commit; windows from the estimate's
F_LOW of 0.75).

## Command

    signoff sim signoff/inudriftlock.toml tune --corner ss --out build/biasrange-tune-ss

(2026-12-21, both temperatures side by side, one ngspice process each, on a machine running other
benches.)

## Figures (ss process, VDD 0.665 V, cscale = rscale = 1.15; schematic)

| figure | 0 C | 105 C | plan |
|---|---|---|---|
| fmin_ghz (band 31, code 0) | 2.0059 | 2.1700 | <= 3.8 |
| fmax_ghz (band 0, code 1023) | 6.7428 | 7.0243 | >= 6.3 |
| overlap_pct (least, adjacent bands) | 30.58 | 29.97 | >= 25 |
| vr_6g_v (point nearest 6 GHz) | 0.4597 | 0.4620 | |
| vdd_minus_vr_6g_v | 0.2053 | 0.2030 | >= 0.15 |
| vdd_minus_vr_min_v (VDD less vr's top, whole sweep) | 0.1633 | 0.1718 | |
| source_margin_v (I0 and DAC sources, Vsd - vdssat, instant by instant) | 0.0480 | 0.0180 | >= 0 |
| f_settle_ppm | 389 | 407 | |
| clk_duty_pct (point nearest 5 GHz) | 50.94 | 50.58 | 45 to 55 |
| clk_duty_min_pct / clk_duty_max_pct (all 64 points) | 50.65 / 55.31 | 50.53 / 55.08 | |
| vbp_shift_codes | 0.005 | 0.191 | < 1 |
| kc_b00_mhz_per_ua | 2.6424 | 2.3756 | |
| kc_b10_mhz_per_ua | 1.7017 | 1.5921 | |
| kc_b31_mhz_per_ua | 0.9229 | 0.8712 | |
| cpu_seconds | 582 | 542 | |

From tune.csv: the duty's largest values are at band 0, code 1023 (6.74 GHz at 0 C, 7.02 GHz at
105 C), above the plan's range; over the points between 3.8 and 6.3 GHz duty is 50.68 to 54.58% (0
C) and 50.53 to 52.63% (105 C). The least source margin is I0's, at band 31, code 1023 (DAC units:
0.065 and 0.037 V there). The slowest points counted 5 full cycles (the bench's floor is 4).

vbp check at 105 C (codes): pump kp = 00: I0 -0.064, DAC -0.127; kp = 01: -0.069, -0.093; kp = 10:
-0.073, -0.093; kp = 11: -0.078, -0.059; DAC alone and TDC: 0.000. At 0 C every shift is under
0.006 codes.

## Earlier record (first loop, CI run)

fmin 2.29 / 2.45 GHz, fmax 6.10 / 6.33 GHz, overlap 35.3%, source margin -0.016 V at 105 C (not
met), duty 50.3% (README of the first loop, CI run).

## Later: the cheaper sweep

Since commit e0276f7 the bench runs a cheaper sweep (design review of the first loop, L7); its
figures at this corner, against the CI run of 8ac3925, are in doc/runs/tune-cost.md.
