# Run record: tuning bench `tune`, typical process (schematic)

Cells: idl_ring, idl_bias, idl_dac, idl_buf (clk_out into BUFx12f_ASAP7_75t_R plus 5 fF, odiv into
idl_div23_tspc dividing by 2), code bits from INVx1_ASAP7_75t_R, iref 10 uA through a PMOS mirror.
All 32 bands at DAC codes 0 and 1023; f from 16 ring cycles after 12 cycles of settling, 50 time
steps a cycle; clk_out's duty from one extra run at the point nearest 5 GHz (200 steps a cycle, 40
cycles of settling). Four ngspice runs at a time, one thread each.

## Command

From the project's root (the runs recorded here used a copy of the configuration whose `tune`
bench lists the same cells as `signoff/inudriftlock.toml` does now, the kit cells
`INVx1_ASAP7_75t_R` and `BUFx12f_ASAP7_75t_R` included):

    signoff sim signoff/inudriftlock.toml tune --corner tt --at temp=25 --out <dir> -j 1
    signoff sim signoff/inudriftlock.toml tune --corner tt --at temp=0 --out <dir> -j 1
    signoff sim signoff/inudriftlock.toml tune --corner tt --at temp=105 --out <dir> -j 1
    python3 bench/plot_tune.py <dir>/spec/tune/tt_temp_25.0/tune.csv docs/tuning.png

## Figures (tt process, VDD 0.70 V, cscale = rscale = 1)

| figure | 0 C | 25 C | 105 C |
|---|---|---|---|
| fmin_ghz (band 31, code 0) | 2.9061 | 2.9595 | 3.1674 |
| fmax_ghz (band 0, code 1023) | 7.3578 | 7.4406 | 7.7767 |
| overlap_pct (least, adjacent bands) | 44.19 | 44.06 | 43.84 |
| vr_6g_v (point nearest 6 GHz) | 0.4281 | 0.4388 | 0.4245 |
| vdd_minus_vr_6g_v | 0.2719 | 0.2612 | 0.2755 |
| source_margin_v (I0 and DAC sources, Vsd - vdssat at peak vr) | 0.0851 | 0.0776 | 0.0548 |
| clk_duty_pct (clk_out, point nearest 5 GHz) | 50.55 | 50.51 | 50.58 |
| kc_b00_mhz_per_ua | 2.6700 | 2.6061 | 2.3888 |
| kc_b09_mhz_per_ua | 2.0033 | 1.9677 | 1.8473 |
| kc_b16_mhz_per_ua | 1.6556 | 1.6298 | 1.5424 |
| kc_b31_mhz_per_ua | 1.2012 | 1.1849 | 1.1278 |
| tune_seconds | 544 | 600 | 896 |

At 25 C (from the table `tune.csv`): ring current 1.844 mA at code 0 and 2.038 to 2.042 mA at code
1023, so the DAC's LSB is 193 nA (0.37 MHz at band 9, 5.0 GHz, with Kc 1.97 MHz/uA; 0.50 MHz at
band 0); vr 0.428 V at code 0 and 0.439 V at code 1023 in every band; band 9 spans 5.01 to 5.40 GHz.
The ring's dynamic resistance dvr/dI is about 58 ohm.

## Bias unit currents (idl_bias at tt, 25 C, iref 10 uA; operating point)

| gate | voltage | 1 fin, l=20n, drain 0.35 V from its rail | drain 0.15 V from its rail |
|---|---|---|---|
| vbp (PMOS, source on VDD) | 0.374 V | 3.1 uA | 2.6 uA |
| vbn (NMOS, source on VSS) | 0.337 V | 5.0 uA | 4.5 uA |

## Not run

The slow and fast corners (ss 105 C, ff 0 C) of this bench; the DAC's monotonicity code by code
(only codes 0 and 1023 are swept here); the `nearest` search that other benches import.
