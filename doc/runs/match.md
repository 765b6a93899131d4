# Mismatch bench runs (bench `match`, bench/match.py)

The bench measures how far the currents that set range and loop gain (I0, the pump's Ip, the
DAC's span and steps), the pump's UP less DN and the TDC comparator's input offset move under
threshold mismatch ("InuDriftLock: architecture and budgets", section Budgets; design review of
the second loop, M1 to M4). All figures are from the schematic: the cells as they stand at the
commit named, 30 fixed seeds plus the nominal circuit, ngspice 45, one thread.

## Method

- Mismatch: every BSIM-CMG device of idl_bias, idl_dac, idl_pump (nu = 4, as in idl_pll) and
  idl_strongarm (132 devices) gets `delvtrand` from a normal law with sigma = 27 mV / sqrt(nfin x
  L / 20 nm), seed k from numpy's default_rng(20261221 + k), one draw per device instance over one
  list of all four blocks. The bench's drivers get none. The list with each sigma is written to
  match_devices.csv in the run folder, and every seed's figures to match_seeds.csv.
- Currents, operating points only: iref 10 uA through a bench PMOS mirror from VDD; the bias's,
  the DAC's and the pump's vr each held by its own source (the ammeter) at the ring's vr near
  5 GHz: 0.432 V at tt (the transistor loop run at N = 20), 0.450 V at ss and 0.416 V at ff (the
  model bench's ring laws at code 512). The DAC at codes 0, 1023, 2^k - 1 and 2^k (k = 1 to 9)
  with the pump idle; then at code 0 the pump at kp = 10 with UP on (Ip) and with both switches on
  (UP less DN). The pump's up and dnb come from inverters made of idl_pfd's own output devices,
  fed through 1 kohm: the PFD can't hold both switches on, and in DC it gives only logic levels.
- Comparator: idl_strongarm alone, inn at VDD/2 behind 500 fF and 5 kohm (vcm), inp behind 30 fF
  and 10 Mohm (vint), its clock through an inverter of the timing gate's 2-fin driver with 20 ps
  edges, q into 1 fF. Each trial is one evaluation from its own operating point, read 400 ps
  after the clock edge; ten trials bisect inp - inn over +-128 mV, so each offset is known within
  0.125 mV.
- Figures: a spread is 3 x the sample sigma over the nominal; UP less DN, DNL and offset are
  |mean| + 3 sigma. LSB is the seed's own span / 1023. The DNL figure is the largest over the nine
  major transitions.

## Runs

Commit 8f09cf2, 2026-12-21 (tt 19:29, ss 19:31, ff 19:32 UTC), one run at a time:

    signoff sim signoff/inudriftlock.toml match --corner tt --out build/match_tt
    signoff sim signoff/inudriftlock.toml match --corner ss --out build/match_ss
    signoff sim signoff/inudriftlock.toml match --corner ff --out build/match_ff

Every case reached its end (cases_stopped_short = 0, retries = 0, cmp_unresolved = 0 at each
corner). signoff's exit is 1 because the four rows miss. The comparator's bisections of the
nominal case and seeds 1 to 3 at tt, rerun by hand at a 0.5 ps largest step (the bench's 2 ps),
ended in the same brackets.

The same tt command at 8432e4a (the pump takes its instance's parameters, a message for a missing
operating-point file) printed every figure unchanged, at 80 s of CPU on a machine with a load
average near 8.

Cost at ff, each process rerun by hand from the run folder: 25.8 s for the 22 nominal operating
points from no guess, 14.0 s for the currents' 682 operating points and 45.3 s for the
comparator's 310 trials.

## Figures (schematic)

| figure | tt (0.70 V, 25 C) | ss (0.665 V, 105 C) | ff (0.735 V, 0 C) | budget |
|---|---:|---:|---:|---:|
| i0_nominal_ma | 1.8309 | 1.7417 | 1.9705 | |
| i0_3sigma_pct | **83.69** | **62.48** | **98.03** | <= 10 |
| i0_mean_shift_pct | 1.96 | 1.03 | 2.78 | |
| ip_nominal_ua | 203.71 | 187.37 | 220.96 | |
| ip_3sigma_pct | **83.05** | **60.07** | **98.06** | <= 10 |
| ip_mean_shift_pct | 4.17 | 2.45 | 5.51 | |
| dac_span_nominal_ua | 265.944 | 252.684 | 296.001 | |
| dac_lsb_nominal_na | 259.96 | 247.00 | 289.35 | |
| dac_span_3sigma_pct | 252.19 | 185.60 | 293.83 | |
| dac_span_mean_shift_pct | 28.79 | 18.45 | 35.64 | |
| dac_dnl_nominal_worst_lsb | 0.009 | 0.015 | 0.009 | |
| dac_dnl_3sigma_lsb | **52.182** | **39.849** | **58.059** | <= 4 |
| dac_dnl_worst_lsb | 44.586 | 34.537 | 49.431 | |
| dac_backward_steps (of 270) | 108 | 95 | 111 | |
| dac_worst_seed | 12 | 12 | 12 | |
| updn_nominal_pct | -0.103 | -0.024 | -0.320 | |
| updn_mean_pct | -2.421 | -1.023 | -3.486 | |
| updn_3sigma_pct | **76.74** | **58.57** | **89.08** | <= 5 |
| cmp_offset_nominal_mv | 1.125 | 0.875 | 1.375 | |
| cmp_offset_mean_mv | -4.567 | -4.917 | -4.242 | |
| cmp_offset_sigma_mv | 19.505 | 19.421 | 19.459 | |
| cmp_offset_3sigma_mv | 63.082 | 63.181 | 62.618 | |
| cpu_seconds | 54 | 70 | 91 | about 150 |

Range over the seeds:

| figure | tt | ss | ff |
|---|---|---|---|
| I0 (mA) | 1.067 to 3.424 | 1.164 to 2.819 | 1.050 to 4.038 |
| Ip (uA) | 104.5 to 347.6 | 116.1 to 279.0 | 100.5 to 411.1 |
| DAC span (uA) | 24.0 to 927.3 | 43.1 to 675.3 | 19.4 to 1194 |
| UP less DN (% of Ip) | -86.8 to +25.9 | -63.1 to +23.0 | -101.3 to +28.8 |
| comparator offset (mV) | -69.9 to +26.4 | -69.6 to +26.1 | -69.4 to +26.4 |

DNL at each major transition over the seeds, mean / sigma (LSB) / steps below zero:

| transition | tt | ss | ff |
|---|---|---|---|
| 1 to 2 | -0.22 / 1.01 / 6 | -0.16 / 0.77 / 3 | -0.25 / 1.14 / 7 |
| 3 to 4 | +0.15 / 1.58 / 7 | +0.12 / 1.17 / 5 | +0.15 / 1.79 / 8 |
| 7 to 8 | -0.50 / 2.04 / 13 | -0.34 / 1.51 / 10 | -0.60 / 2.31 / 14 |
| 15 to 16 | -0.30 / 2.96 / 9 | -0.16 / 2.27 / 8 | -0.40 / 3.31 / 9 |
| 31 to 32 | -0.22 / 3.98 / 12 | -0.10 / 3.09 / 11 | -0.30 / 4.41 / 12 |
| 63 to 64 | -1.55 / 5.78 / 16 | -1.07 / 4.39 / 16 | -1.82 / 6.47 / 16 |
| 127 to 128 | +0.25 / 8.45 / 12 | +0.30 / 6.45 / 12 | +0.20 / 9.40 / 12 |
| 255 to 256 | +2.09 / 11.81 / 14 | +1.76 / 9.01 / 12 | +2.20 / 13.16 / 15 |
| 511 to 512 | -5.41 / 15.59 / 19 | -3.97 / 11.96 / 18 | -6.13 / 17.31 / 18 |

The worst seed is 12 at every corner. Its DNL (LSB), for the loop's static error and spur at that
seed (not run yet):

| transition | 1 to 2 | 3 to 4 | 7 to 8 | 15 to 16 | 31 to 32 | 63 to 64 | 127 to 128 | 255 to 256 | 511 to 512 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 0.567 | -0.932 | 0.493 | 4.263 | 0.873 | -2.548 | -3.251 | -11.106 | -44.586 |
| ss | 0.446 | -0.739 | 0.397 | 3.264 | 0.706 | -1.892 | -2.459 | -8.495 | -34.537 |
| ff | 0.628 | -1.027 | 0.533 | 4.750 | 0.939 | -2.882 | -3.658 | -12.388 | -49.431 |

## Reading

- The four rows miss at every corner by 6 to 18 times their budgets, as the design review of the
  second loop found at tt (I0 sigma 26.0%, here 27.9%; the DAC span's sigma 75%, here 84%; the
  511 to 512 step's sigma 19 LSB, here 15.6 LSB).
- The spreads follow the smallest devices at each root: the bias's 2-fin NMOS diode (19.1 mV
  sigma), the DAC's three 1-fin reference devices (27 mV each) and the pump amplifier's 1-fin
  tail and loads and 2-fin pair (27 and 19.1 mV). I0 and Ip both mirror the bias's NMOS diode,
  which fits their nearly equal spreads.
- Each DAC bit is one source in weak inversion, so even the large bits miss their weight by
  several LSB: bit 9's 512 fins at l = 40n (0.84 mV sigma) move its current by about 2.5%, 13 LSB
  (an estimate with n kT/q near 33 mV), the size of the 511 to 512 step's measured sigma.
- ff (0 C) spreads most and ss (105 C) least, as expected in weak inversion, where a threshold
  offset moves a current by about exp(dVt / (n kT/q)) (not separated from the corners' other
  differences).
- The comparator's offset sigma (19.4 to 19.5 mV) hardly moves with the corner; its 4-fin pair
  alone gives 13.5 mV x sqrt(2) = 19.1 mV.

## After the sizing for matching (the merged blocks)

The bias (doc/runs/match-bias.md), the DAC (doc/runs/match-dac.md), the pump
(doc/runs/match-pump.md) and the comparator (doc/runs/offset.md) were sized on their own
branches and merged at commit 9450461. The bench at that commit, inside the integration run of
`.ci/run` on a clean clone (6 cores, 2026-12-21 20:32 to 21:15 UTC, doc/runs/ci.md), schematic:

| figure | tt | ss | ff | budget | before (8f09cf2), tt / ss / ff |
|---|---:|---:|---:|---:|---|
| i0_nominal_ma | 1.8179 | 1.7483 | 1.8822 | | 1.8309 / 1.7417 / 1.9705 |
| i0_3sigma_pct | 5.53 | 4.09 | 6.44 | <= 10 | 83.69 / 62.48 / 98.03 |
| ip_nominal_ua | 204.65 | 203.11 | 212.22 | | 203.71 / 187.37 / 220.96 |
| ip_3sigma_pct | 3.67 | 2.78 | 4.29 | <= 10 | 83.05 / 60.07 / 98.06 |
| dac_lsb_nominal_na | 260.55 | 248.36 | 279.11 | | 259.96 / 247.00 / 289.35 |
| dac_span_3sigma_pct | 7.34 | 5.49 | 8.67 | | 252.19 / 185.60 / 293.83 |
| dac_dnl_3sigma_lsb | 1.792 | 1.386 | 2.005 | <= 4 | 52.182 / 39.849 / 58.059 |
| dac_dnl_worst_lsb | 1.228 | 0.948 | 1.375 | | 44.586 / 34.537 / 49.431 |
| dac_backward_steps (of 270) | 1 | 0 | 1 | | 108 / 95 / 111 |
| dac_worst_seed | 3 | 3 | 3 | | 12 / 12 / 12 |
| updn_3sigma_pct | 2.67 | 2.05 | 3.13 | <= 5 | 76.74 / 58.57 / 89.08 |
| cmp_offset_sigma_mv | 10.78 | 10.94 | 10.78 | | 19.51 / 19.42 / 19.46 |
| cmp_offset_3sigma_mv | 34.37 | 34.50 | 35.08 | | 63.08 / 63.18 / 62.62 |
| cpu_seconds | 75 | 76 | 85 | | 54 / 70 / 91 |

Every row is met at every corner. The DAC's span still spreads by 5.5 to 8.7% (3 sigma), mostly
the bias's vbp leg against I0's leg. The worst seed's steps drive the loop's equations in
doc/runs/dac-worst.md.

## Not run

- The PFD's own mismatch in this bench. The random part of its zero and of the pump's is measured
  by the offset bench (doc/runs/offset.md); the pump's charge per cycle under mismatch is not.
- The comparator inside the TDC with its own timing gate: here it is clocked by a bench inverter.
- Range and overlap at the 3-sigma extremes of I0 and the DAC span here (an equivalent run with iref
  scaled is in doc/runs/match-bias.md).
- Temperatures other than each corner's own, and the doubled wire load.
