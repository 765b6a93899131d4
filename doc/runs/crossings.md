# Run: the corners' crossings

Each block's shortest bench is run once, outside CI, where the specification's ranges cross
beyond the three sign-off corners (tt 0.70 V 25 C, ss 0.665 V 105 C with rscale = cscale = 1.15,
ff 0.735 V 0 C with 0.85). The figures are from the schematic (transistors, nothing analog is
drawn on ASAP7), made by `make crossings`, which runs `python3 bench/crossings.py run` and then
`python3 bench/crossings.py table`. Each run is one `signoff sim` of one bench at one case, its
command, commit and start in the table of runs below. Every run's header.spice is checked against
its case, and a run that stops, leaves no log or misses a figure is listed as a failure.

## Cases

| case | conditions |
|---|---|
| slow_cold | ss at 0 C (0.665 V, rscale = cscale = 1.15 as the ss corner) |
| fast_hot_low | ff at 105 C and 0.665 V (rscale = cscale = 0.85 as the ff corner) |
| ss_passives_low | ss (0.665 V, 105 C) with rscale = cscale = 0.85 |
| ff_passives_high | ff (0.735 V, 0 C) with rscale = cscale = 1.15 |
| tt | the sign-off corner tt (0.70 V, 25 C) |
| ss | the sign-off corner ss (0.665 V, 105 C, rscale = cscale = 1.15) |
| ff | the sign-off corner ff (0.735 V, 0 C, rscale = cscale = 0.85) |

## Benches

Every bench runs through bench/sweeps.toml, which includes the sign-off configuration. The runs
below name bench/crossings.toml for pfd_pump, where its entry stood until it moved there
unchanged.

Each block is judged by the shortest bench that already holds it to its limit or budget:

- tune: the ring with its band bank, the bias, the DAC and the buffer, loaded by the divider's
  first cell (fmin, fmax, overlap, VDD - vr, the sources' margin, clk_out's duty, the pump's and
  TDC's pull on vbp). Its rows sweep 0 and 105 C, so each case gives its temperature and the
  bench runs that one point.
- tdc: the TDC's leaves in the loop's surroundings with the transistor divider (tau, gain, zero
  against the PFD's, saturation, case C1, the integrator's swing). The model bench's cheaper
  fit() does not judge tau at the gate or saturation.
- channels (`--signoff`): the divider at the corner's own N and N = 23, driven through idl_buf's
  odiv (7 GHz at ss as well).
- match: the bias, DAC, pump and comparator, nominal and over 30 fixed seeds of threshold
  mismatch (the four matching rows and their nominal figures).
- pfd_pump: the PFD and the pump through the PFD (reset pulse, dead zone,
  pen, UP/DN mismatch at DC over vr 0.40 to 0.55 V); the pump at nu as idl_pll instantiates it.

The loop and model benches are not block benches and are not run at the crossings (about
1,400 s and 420 s of CPU a point).

## Figures

Limits are the specification's rows ("row") or the plan's budgets ("plan", InuDriftLock:
architecture and budgets, sections Analog blocks and Budgets).

### tune: idl_ring with its band bank, idl_bias, idl_dac, idl_buf

| figure | limit | from | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| fmin_ghz | at most 4 GHz | row fmin | 2.045 met | 3.327 met | 2.845 met | 2.412 met |
| fmax_ghz | at least 6 GHz | row fmax | 6.941 met | 9.371 met | 8.421 met | 7.87 met |
| overlap_pct | at least 15 % | row band_overlap | 38.14 met | 49.13 met | 41.37 met | 46.35 met |
| fmin_ghz | at most 3.8 GHz | plan: range 3.8 to 6.3 GHz | 2.045 met | 3.327 met | 2.845 met | 2.412 met |
| fmax_ghz | at least 6.3 GHz | plan: range 3.8 to 6.3 GHz | 6.941 met | 9.371 met | 8.421 met | 7.87 met |
| overlap_pct | at least 25 % | plan: overlap | 38.14 met | 49.13 met | 41.37 met | 46.35 met |
| vdd_minus_vr_6g_v | at least 0.15 V | plan: VDD - vr at 6 GHz | 0.2156 met | 0.2732 met | 0.1993 met | 0.3307 met |
| vdd_minus_vr_min_v | (shown) V | least VDD - vr over the sweep | 0.1692 | 0.2368 | 0.1769 | 0.2884 |
| source_margin_v | at least 0 V | plan: I0 and DAC sources in saturation | 0.0474 met | 0.1017 met | 0.0144 met | 0.1872 met |
| clk_duty_min_pct | at least 45 % | plan: clk_out duty 45 to 55% | 50.67 met | 50.99 met | 50.67 met | 51.16 met |
| clk_duty_max_pct | at most 55 % | plan: clk_out duty 45 to 55% | 52.04 met | 51.24 met | 50.92 met | 52.07 met |
| vbp_shift_codes | (shown) codes | pump and TDC on the bias (review L2) | 0.004 | 0.183 | 0.144 | 0.003 |
| cpu_seconds | (shown) s | bench CPU | 171 | 154 | 154 | 232 |

### tdc: idl_tdc_delay, idl_mux2, idl_tdc_gate, idl_tdc_cp, idl_strongarm (the PFD's zero beside)

| figure | limit | from | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high | tt | ss | ff |
|---|---|---|---|---|---|---|---|---|---|
| tau_ps | at least 30 ps | plan: tau 40 ps +-25% | 46.18 met | 35.3 met | 42.26 met | 37.17 met | not measured | 50.08 met | 31.01 met |
| tau_ps | at most 50 ps | plan: tau 40 ps +-25% | 46.18 met | 35.3 met | 42.26 met | 37.17 met | not measured | 50.08 **missed** | 31.01 met |
| gain_err_pct | within +-25 % | review R1: gain within 25% of 1/(2 tau) | -3 met | -2.2 met | -2.6 met | -6.2 met | not measured | -2.8 met | -10.7 met |
| zero_ps | within +-2 ps | TDC zero less PFD zero within 2 ps | 0.74 met | 0.23 met | 0.46 met | -0.32 met | not measured | 0.15 met | 0.12 met |
| sat_ok | at least 1 | saturation at +-2 tau | 1 met | 1 met | 1 met | 1 met | not measured | 1 met | 1 met |
| c1_wrong | at most 0 | review C1: cycles against e's sign | 0 met | 0 met | 0 met | 0 met | not measured | 0 met | 0 met |
| vint_dev_mv | at most 150 mV | plan: integrator swing | 14.5 met | 25.6 met | 26.8 met | 21.8 met | not measured | 27.3 met | 20.9 met |
| dn_sat_margin_v | at least 0 V | TDC pump's DN sink in saturation | 0.1268 met | 0.107 met | 0.0941 met | 0.1656 met | not measured | 0.0951 met | 0.1653 met |
| cpu_seconds | (shown) s | bench CPU | 1628 | 1411 | 1314 | 1744 | not measured | 1423 | 1723 |

### channels: idl_div23_tspc, idl_div23 (the divider, fed by idl_buf's odiv)

| figure | limit | from | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| failed_runs | at most 0 | counts right at the corner's N and N = 23 | 0 met | 0 met | 0 met | 0 met |
| cpu_seconds | (shown) s | bench CPU | 265 | 206 | 246 | 374 |

### match: idl_bias, idl_dac, idl_pump, idl_strongarm (nominal and 30 seeds)

| figure | limit | from | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| i0_nominal_ma | (shown) mA | I0, nominal | 1.7 | 1.893 | 1.785 | 1.858 |
| i0_3sigma_pct | at most 10 % | row match_i0 | 5.49 met | 4.84 met | 4.12 met | 6.45 met |
| ip_nominal_ua | (shown) uA | Ip at kp = 10, nominal | 183.7 | 231.4 | 223.9 | 188.1 |
| ip_3sigma_pct | at most 10 % | row match_ip | 3.54 met | 3.44 met | 3.01 met | 3.99 met |
| updn_nominal_pct | within +-5 % of Ip | plan: UP less DN | 0.061 met | -0.118 met | -0.026 met | -0.009 met |
| updn_3sigma_pct | at most 5 % of Ip | row match_updn | 2.54 met | 2.62 met | 2.25 met | 2.95 met |
| dac_lsb_nominal_na | (shown) nA | DAC LSB, nominal | 235.9 | 277.8 | 253.5 | 275.6 |
| dac_dnl_nominal_worst_lsb | (shown) LSB | DAC DNL, nominal worst | 0.01 | 0.008 | 0.013 | 0.008 |
| dac_dnl_3sigma_lsb | at most 4 LSB | row match_dnl | 1.883 met | 1.481 met | 1.381 met | 2.009 met |
| cmp_offset_nominal_mv | (shown) mV | comparator offset, nominal | 1.625 | 2.375 | 2.125 | 2.125 |
| cmp_offset_3sigma_mv | (shown) mV | comparator offset, |mean| + 3 sigma | 33.25 | 36.01 | 35.27 | 34.16 |
| cmp_unresolved | at most 0 | plan: decides 5 mV within 100 ps | 0 met | 0 met | 0 met | 0 met |
| cpu_seconds | (shown) s | bench CPU | 68 | 63 | 58 | 68 |

### pfd_pump: idl_pfd, idl_pump (with idl_bias)

| figure | limit | from | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high | tt | ss | ff |
|---|---|---|---|---|---|---|---|---|---|
| reset_pulse_ps | at most 20 ps | plan: PFD reset pulse | 21.7 **missed** | 17.2 met | 22.8 **missed** | 15.4 met | 18.2 met | 23.4 **missed** | 14.6 met |
| gain_ratio_near_zero | at least 1 | plan: no dead zone (slope near e = 0 over the wide slope) | 1.609 met | 1.831 met | 1.705 met | 1.8 met | 1.75 met | 1.631 met | 1.851 met |
| q_pen_low_fc | (shown) fC | charge with pen low, e = +50 ps | -0.05471 | 0.3857 | 0.6365 | -0.06682 | -0.04114 | 0.5692 | 0.004243 |
| updn_mismatch_pct | at most 5 % | plan: UP/DN mismatch, DC, vr 0.40 to 0.55 V | 0.7072 met | 5.569 **missed** | 2.642 met | 0.09653 met | 0.04578 met | 0.5303 met | 0.1251 met |
| ip_kp10_ua | (shown) uA | Ip at kp = 10, vr = 0.50 V | 179.5 | 222 | 214 | 185.8 | 201 | 194 | 209.4 |
| pfd_zero_ps | (shown) ps | the PFD and pump's zero | -5.201 | -7.074 | -8.648 | -5.923 | -5.888 | -7.944 | -6.174 |
| q_e0_fc | (shown) fC | charge at e = 0 | 1.472 | 2.72 | 3.121 | 1.683 | 1.885 | 2.443 | 2.013 |

## Misses and failures

- tdc at ss: tau_ps = 50.08, limit at most 50 ps (plan: tau 40 ps +-25%)
- pfd_pump at slow_cold: reset_pulse_ps = 21.7, limit at most 20 ps (plan: PFD reset pulse)
- pfd_pump at ss_passives_low: reset_pulse_ps = 22.8, limit at most 20 ps (plan: PFD reset pulse)
- pfd_pump at ss: reset_pulse_ps = 23.4, limit at most 20 ps (plan: PFD reset pulse)
- pfd_pump at fast_hot_low: updn_mismatch_pct = 5.569, limit at most 5 % (plan: UP/DN mismatch, DC, vr 0.40 to 0.55 V)
- tdc at tt: the bench stopped: the command of bench tdc exited with 1: tdc: ngspice failed on cal16; see /work/wt/h-cross/build/crossings/tdc_tt/spec/tdc/tt/cal16.log; see build/crossings/tdc_tt/spec/tdc/tt/command.log
- tdc at tt: no figure tau_ps, gain_err_pct, zero_ps, sat_ok, c1_wrong, vint_dev_mv, dn_sat_margin_v, cpu_seconds

## Runs

| run | command | commit | start | exit | CPU (s) | failures |
|---|---|---|---|---|---|---|
| tune_slow_cold | `signoff sim signoff/inudriftlock.toml tune --corner ss --at temp=0` | aa30980 | 2026-12-22 00:24 UTC | 0 | 173 | none |
| tune_fast_hot_low | `signoff sim signoff/inudriftlock.toml tune --corner ff --at temp=105 --at vdd=0.665` | aa30980 | 2026-12-22 00:27 UTC | 0 | 156 | none |
| tune_ss_passives_low | `signoff sim signoff/inudriftlock.toml tune --corner ss --at temp=105 --at rscale=0.85 --at cscale=0.85` | aa30980 | 2026-12-22 00:27 UTC | 0 | 156 | none |
| tune_ff_passives_high | `signoff sim signoff/inudriftlock.toml tune --corner ff --at temp=0 --at rscale=1.15 --at cscale=1.15` | aa30980 | 2026-12-22 00:29 UTC | 0 | 234 | none |
| tdc_slow_cold | `signoff sim signoff/inudriftlock.toml tdc --corner ss --at temp=0` | b22f7a7 | 2026-12-22 01:02 UTC | 0 | 1632 | none |
| tdc_fast_hot_low | `signoff sim signoff/inudriftlock.toml tdc --corner ff --at temp=105 --at vdd=0.665` | b22f7a7 | 2026-12-22 01:02 UTC | 0 | 1415 | none |
| tdc_ss_passives_low | `signoff sim signoff/inudriftlock.toml tdc --corner ss --at temp=105 --at rscale=0.85 --at cscale=0.85` | b22f7a7 | 2026-12-22 01:02 UTC | 0 | 1318 | none |
| tdc_ss_passives_low (earlier) | `signoff sim signoff/inudriftlock.toml tdc --corner ss --at temp=105 --at rscale=0.85 --at cscale=0.85` | aa30980 | 2026-12-22 00:02 UTC | 1 | 300 | the bench stopped: the command of bench tdc exited with 1: tdc: too few cycles of each bit inside tau to fit the charges (5 with 0, 1 with 1); see build/crossings/tdc_ss_passives_low/spec/tdc/ss_cscale_0.85_rscale_0.85_temp_105.0/command.lo |
| tdc_ff_passives_high | `signoff sim signoff/inudriftlock.toml tdc --corner ff --at temp=0 --at rscale=1.15 --at cscale=1.15` | b22f7a7 | 2026-12-22 01:24 UTC | 0 | 1749 | none |
| tdc_ff_passives_high (earlier) | `signoff sim signoff/inudriftlock.toml tdc --corner ff --at temp=0 --at rscale=1.15 --at cscale=1.15` | aa30980 | 2026-12-22 00:07 UTC | 1 | 366 | the bench stopped: the command of bench tdc exited with 1: tdc: too few cycles of each bit inside tau to fit the charges (2 with 0, 4 with 1); see build/crossings/tdc_ff_passives_high/spec/tdc/ff_cscale_1.15_rscale_1.15_temp_0.0/command.log |
| channels_slow_cold | `signoff sim signoff/inudriftlock.toml channels --corner ss --at temp=0` | aa30980 | 2026-12-22 00:19 UTC | 0 | 267 | none |
| channels_fast_hot_low | `signoff sim signoff/inudriftlock.toml channels --corner ff --at temp=105 --at vdd=0.665` | aa30980 | 2026-12-22 00:19 UTC | 0 | 208 | none |
| channels_ss_passives_low | `signoff sim signoff/inudriftlock.toml channels --corner ss --at temp=105 --at rscale=0.85 --at cscale=0.85` | aa30980 | 2026-12-22 00:22 UTC | 0 | 247 | none |
| channels_ff_passives_high | `signoff sim signoff/inudriftlock.toml channels --corner ff --at temp=0 --at rscale=1.15 --at cscale=1.15` | aa30980 | 2026-12-22 00:23 UTC | 0 | 377 | none |
| match_slow_cold | `signoff sim signoff/inudriftlock.toml match --corner ss --at temp=0` | aa30980 | 2026-12-22 00:29 UTC | 0 | 70 | none |
| match_fast_hot_low | `signoff sim signoff/inudriftlock.toml match --corner ff --at temp=105 --at vdd=0.665` | aa30980 | 2026-12-22 00:29 UTC | 0 | 65 | none |
| match_ss_passives_low | `signoff sim signoff/inudriftlock.toml match --corner ss --at temp=105 --at rscale=0.85 --at cscale=0.85` | aa30980 | 2026-12-22 00:30 UTC | 0 | 59 | none |
| match_ff_passives_high | `signoff sim signoff/inudriftlock.toml match --corner ff --at temp=0 --at rscale=1.15 --at cscale=1.15` | aa30980 | 2026-12-22 00:31 UTC | 0 | 70 | none |
| pfd_pump_slow_cold | `signoff sim bench/crossings.toml pfd_pump --corner ss --at temp=0` | b22f7a7 | 2026-12-22 01:50 UTC | 0 | 416 | none |
| pfd_pump_slow_cold (earlier) | `signoff sim bench/crossings.toml pfd_pump --corner ss --at temp=0` | aa30980 | 2026-12-22 00:08 UTC | 0 | 342 | none |
| pfd_pump_slow_cold (earlier) | `signoff sim bench/crossings.toml pfd_pump --corner ss --at temp=0` | 3f416b8 | 2026-12-22 00:45 UTC | 0 | 426 | none |
| pfd_pump_fast_hot_low | `signoff sim bench/crossings.toml pfd_pump --corner ff --at temp=105 --at vdd=0.665` | b22f7a7 | 2026-12-22 01:53 UTC | 0 | 377 | none |
| pfd_pump_fast_hot_low (earlier) | `signoff sim bench/crossings.toml pfd_pump --corner ff --at temp=105 --at vdd=0.665` | aa30980 | 2026-12-22 00:13 UTC | 0 | 339 | none |
| pfd_pump_fast_hot_low (earlier) | `signoff sim bench/crossings.toml pfd_pump --corner ff --at temp=105 --at vdd=0.665` | 3f416b8 | 2026-12-22 00:45 UTC | 0 | 383 | none |
| pfd_pump_ss_passives_low | `signoff sim bench/crossings.toml pfd_pump --corner ss --at temp=105 --at rscale=0.85 --at cscale=0.85` | b22f7a7 | 2026-12-22 01:57 UTC | 0 | 426 | none |
| pfd_pump_ss_passives_low (earlier) | `signoff sim bench/crossings.toml pfd_pump --corner ss --at temp=105 --at rscale=0.85 --at cscale=0.85` | aa30980 | 2026-12-22 00:13 UTC | 0 | 330 | none |
| pfd_pump_ss_passives_low (earlier) | `signoff sim bench/crossings.toml pfd_pump --corner ss --at temp=105 --at rscale=0.85 --at cscale=0.85` | 3f416b8 | 2026-12-22 00:45 UTC | 0 | 416 | none |
| pfd_pump_ff_passives_high | `signoff sim bench/crossings.toml pfd_pump --corner ff --at temp=0 --at rscale=1.15 --at cscale=1.15` | b22f7a7 | 2026-12-22 01:58 UTC | 0 | 412 | none |
| pfd_pump_ff_passives_high (earlier) | `signoff sim bench/crossings.toml pfd_pump --corner ff --at temp=0 --at rscale=1.15 --at cscale=1.15` | aa30980 | 2026-12-22 00:18 UTC | 0 | 367 | none |
| pfd_pump_ff_passives_high (earlier) | `signoff sim bench/crossings.toml pfd_pump --corner ff --at temp=0 --at rscale=1.15 --at cscale=1.15` | 3f416b8 | 2026-12-22 00:51 UTC | 0 | 377 | none |
| tdc_tt | `signoff sim signoff/inudriftlock.toml tdc --corner tt` | b22f7a7 | 2026-12-22 01:25 UTC | 1 | 29 | the bench stopped: the command of bench tdc exited with 1: tdc: ngspice failed on cal16; see /work/wt/h-cross/build/crossings/tdc_tt/spec/tdc/tt/cal16.log; see build/crossings/tdc_tt/spec/tdc/tt/command.log; no figure tau_ps, gain_err_pct,  |
| tdc_ss | `signoff sim signoff/inudriftlock.toml tdc --corner ss` | b22f7a7 | 2026-12-22 01:26 UTC | 0 | 1427 | none |
| tdc_ff | `signoff sim signoff/inudriftlock.toml tdc --corner ff` | b22f7a7 | 2026-12-22 01:29 UTC | 0 | 1727 | none |
| pfd_pump_tt | `signoff sim bench/crossings.toml pfd_pump --corner tt` | b22f7a7 | 2026-12-22 01:59 UTC | 0 | 437 | none |
| pfd_pump_tt (earlier) | `signoff sim bench/crossings.toml pfd_pump --corner tt` | c7f7849 | 2026-12-22 00:37 UTC | 0 | 400 | none |
| pfd_pump_tt (earlier) | `signoff sim bench/crossings.toml pfd_pump --corner tt` | 3f416b8 | 2026-12-22 00:52 UTC | 0 | 387 | none |
| pfd_pump_ss | `signoff sim bench/crossings.toml pfd_pump --corner ss` | b22f7a7 | 2026-12-22 02:04 UTC | 0 | 482 | none |
| pfd_pump_ss (earlier) | `signoff sim bench/crossings.toml pfd_pump --corner ss` | c7f7849 | 2026-12-22 00:37 UTC | 0 | 397 | none |
| pfd_pump_ss (earlier) | `signoff sim bench/crossings.toml pfd_pump --corner ss` | 3f416b8 | 2026-12-22 00:52 UTC | 0 | 388 | none |
| pfd_pump_ff | `signoff sim bench/crossings.toml pfd_pump --corner ff` | b22f7a7 | 2026-12-22 02:05 UTC | 0 | 490 | none |
| pfd_pump_ff (earlier) | `signoff sim bench/crossings.toml pfd_pump --corner ff` | c7f7849 | 2026-12-22 00:37 UTC | 0 | 398 | signoff printed 0 summaries of run 'pfd_pump ff', not one |

Each run's folder is build/crossings/RUN (the command's --out). A run made again lists its
earlier outcome below it. CPU (each `signoff sim` with every process under it, user + system):
9827 s for the last run of each bench at the four crossings (what one `make crossings` costs),
20035 s with the sign-off corners' runs and the earlier runs. The runs' index is build/crossings/runs.json.

## Reading

The figures above are the last run of each bench and case. By block:

- Ring with its band bank, bias, DAC and buffer (tune). Every row and budget holds at the four
  crossings. Slow and cold is the point that CI already runs for the tuning rows (ss at 0 C), and
  its figures are those of CI's run of a2e9a14 (fmax 6.941 GHz, the tightest top of the range).
  The least source margin is 14.4 mV at ss with the passives at 0.85 (17.0 mV at ss in that CI
  run). clk_out's duty stays within 50.7 to 52.0%.
- Divider (channels). It counts right at every crossing, at the corner's own N and at N = 23, and
  at 7 GHz at ss.
- Bias, DAC, pump currents and comparator (match). The four matching rows hold at every crossing
  and no comparator trial is left unresolved.
- TDC (tdc). The first runs (aa30980) stopped at three of the four crossings because one pass of
  the sweep held too few cycles of one bit to fit its charge (doc/notes/tdc-sweep-start.md). The
  bench now starts each divider run with six cycles at e = 0, and then ran at all four crossings
  with every figure inside its limit. tau runs from 35.3 to 46.2 ps at the crossings, inside
  40 ps +-25%. At ss tau reads 50.08 ps, 0.2% over the top (the open item on tau at the corners, 50.27 ps
  before), and at ff 31.01 ps with the gain 10.7% under 1/(2 tau). At tt the bench stopped before
  its sweep: the N = 16 calibration deck found no operating point (every gmin stepping failed,
  singular at the timing gate's node nn2ra). The calibration deck is not changed by the mend, so
  this stop is the divider deck's start at tt with the bias sized for matching, not a crossing's;
  it is not mended here. The first runs at ss, 0 C and at ff, 105 C and 0.665 V (aa30980) are
  not in the table of runs, because their folders were emptied by reruns that were stopped: the
  first stopped as the other two did (5 cycles with bit 0, 1 with bit 1), and the second passed
  (tau 34.86 ps, gain -5.6%, zero -0.08 ps, 967 s of CPU).
- PFD and pump (pfd_pump). The reset pulse misses the plan's 20 ps at the two slow crossings (21.7
  and 22.8 ps) and at ss itself (23.4 ps). A larger reset loop (3f416b8) met it
  everywhere but made the pump's charge near e = 0 two to three and a half times steeper than
  over +-10 to 50 ps, so it was reverted (doc/notes/pfd-reset-pulse-ss.md); the runs of that
  attempt are listed as earlier runs. The DC UP/DN mismatch reads 5.57% at ff, 105 C and 0.665 V,
  at vr = 0.55 V, where the ring never is at that crossing (doc/notes/pump-updn-low-supply.md).
  There is no dead zone at any crossing.

The last runs of pfd_pump (b22f7a7, the PFD as at aa30980) give the same figures to the last
digit as the first pass at the crossings (aa30980) and the runs at the sign-off corners of
c7f7849. The earlier entry of pfd_pump at ff lists no summary because its log was overwritten by
a run of attempt 1 that was stopped, and the entries of attempt 1 (3f416b8) keep only their
outcome here: their figures are in the note on the reset pulse.

Not run at the crossings: the loop and model benches, which are not block benches (about 1,400 s
and 420 s of CPU a point), the offset bench (30 seeds, 320 to 460 s a point), and the jitter
budget.
