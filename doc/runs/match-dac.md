# Run record: the DAC sized for matching

The DAC's units and reference chain were sized for the mismatch law so that the DNL at every major
transition stays within 4 LSB at 3 sigma (InuDriftLock: design review of the second loop, M2;
InuDriftLock: architecture and budgets, section Budgets). Cause and fix are in
doc/notes/dac-matching.md. Every figure here is from the schematic (transistors, nothing drawn),
ngspice 45, one thread, one ngspice process at a time.

## The design

| device | before | after |
|---|---|---|
| unit (one LSB) | 1 fin, l=40n | 32 fins, l=1u |
| Npr (from vbp) | 1 fin, l=20n | 32 fins, l=1u |
| Nnd, Nnm (NMOS 1:1) | 1 fin, l=20n | 24 fins, l=2u |
| Npd (PMOS diode) | 13 fins, l=40n | 335 fins, l=1u (10.5 units) |
| Rbd, Cbd | 100 kohm, 5 pF | 5 kohm, 10 pF (plus 11 to 14 pF of the units' gates) |

The coding, the steering switches, the inverters and the ports are unchanged, and so are the
names that the benches read (Nu0, Nu9, s0, s9, vbd).

## Attempt 1 at match-dac: units and chain sized for the law

The DNL figures of this attempt hold for attempt 2, which adds only capacitance; its range
figures were run again (attempt 2).

Commit 45e77f6 (analog/idl_dac.sp), 2026-12-21. The match bench's two commits (310ae4a and
ad6ebb3 on this branch, cherry-picked from branch h-match) came after it and change no cell.

### Match bench (30 seeds of the bench, bias, DAC, pump and comparator)

    signoff sim signoff/inudriftlock.toml match --corner tt --out build/match_tt
    signoff sim signoff/inudriftlock.toml match --corner ss --out build/match_ss
    signoff sim signoff/inudriftlock.toml match --corner ff --out build/match_ff

Tree at ad6ebb3, 19:47 to 19:51 UTC. Every case reached its end (cases_stopped_short 0, retries
0). Before: the run at 8f09cf2 (doc/runs/match.md), the old DAC.

| figure | tt before | tt after | ss before | ss after | ff before | ff after | budget |
|---|---:|---:|---:|---:|---:|---:|---:|
| dac_dnl_3sigma_lsb | 52.182 | **1.987** | 39.849 | **1.526** | 58.059 | **2.226** | <= 4 |
| dac_dnl_worst_lsb | 44.586 | 1.819 | 34.537 | 1.389 | 49.431 | 2.042 | |
| dac_backward_steps (of 270) | 108 | 2 | 95 | 1 | 111 | 2 | |
| dac_dnl_nominal_worst_lsb | 0.009 | 0.009 | 0.015 | 0.013 | 0.009 | 0.008 | |
| dac_lsb_nominal_na | 259.96 | 260.12 | 247.00 | 255.81 | 289.35 | 275.40 | |
| dac_span_3sigma_pct (with the bias's mismatch) | 252.19 | 95.64 | 185.60 | 68.35 | 293.83 | 115.98 | |
| cpu_seconds | 54 | 80 | 70 | 74 | 91 | 86 | |

Row match_dnl is met at every corner. The worst seed is 12 at every corner. Its DNL at 511 to 512
is -1.819 (tt), -1.389 (ss) and -2.042 LSB (ff), and under 0.5 LSB in magnitude at every lower
transition (the bench's dac_worst_dnl_k lines).

DNL at each major transition after the change, mean / sigma (LSB) / steps below zero:

| transition | tt | ss | ff |
|---|---|---|---|
| 1 to 2 | -0.01 / 0.04 / 0 | -0.00 / 0.03 / 0 | -0.01 / 0.04 / 0 |
| 3 to 4 | +0.00 / 0.06 / 0 | -0.00 / 0.04 / 0 | +0.00 / 0.06 / 0 |
| 7 to 8 | -0.02 / 0.07 / 0 | -0.02 / 0.05 / 0 | -0.02 / 0.08 / 0 |
| 15 to 16 | -0.00 / 0.12 / 0 | -0.01 / 0.09 / 0 | -0.00 / 0.13 / 0 |
| 31 to 32 | -0.00 / 0.16 / 0 | -0.01 / 0.12 / 0 | +0.00 / 0.18 / 0 |
| 63 to 64 | -0.04 / 0.23 / 0 | -0.04 / 0.17 / 0 | -0.05 / 0.25 / 0 |
| 127 to 128 | +0.02 / 0.31 / 0 | +0.01 / 0.24 / 0 | +0.03 / 0.35 / 0 |
| 255 to 256 | +0.10 / 0.44 / 0 | +0.07 / 0.34 / 0 | +0.11 / 0.49 / 0 |
| 511 to 512 | -0.19 / 0.60 / 2 | -0.15 / 0.46 / 1 | -0.21 / 0.67 / 2 |

The span's spread in this bench is the bias block's (its vbp leg against I0's leg, M1): over the
seeds the span over I0 has a sigma of 24.6% at tt. The DAC's own share is in the next section.

### The DAC alone (scratch run, not in the repository)

A 30-seed script outside the repository: idl_bias and idl_dac from the tuning bench's 10 uA
mirror, vr held at 0.45 V, mismatch on the DAC's 54 devices only (seed k from numpy's
default_rng(20261220 + k)). Each seed's bits are read at codes 1023 and 0 (the current of each
steering switch Nv) and summed for every major transition; codes 0, 511, 512 and 1023 are also
run directly. The two reads of a code differ by up to 0.5 LSB in single seeds (0.3 LSB with the
old DAC): a bit's state moves the units' gate current in Rbd, which the sum of bits leaves out.
The 511 to 512 figures below are the direct ones; the other transitions are from the sums. Runs
of 2026-12-21 between 19:25 and 20:02 UTC on the netlist of 45e77f6.

| figure | tt 25 C before | tt 25 C after | ss 105 C after | ff 0 C after |
|---|---:|---:|---:|---:|
| span sigma (% of nominal) | 59.1 | 1.50 | 1.12 | 1.75 |
| DNL 511 to 512, sigma (LSB), direct | 20.4 | 0.84 | 0.62 | 0.91 |
| DNL 511 to 512, \|mean\| + 3 sigma (LSB), direct | 64.3 | 2.64 | 1.99 | 2.87 |
| DNL, worst \|mean\| + 3 sigma over the transitions (LSB), sums | 64.3 | 2.60 | 2.00 | 2.91 |
| seeds stepping backwards at 511 to 512 | 13 | 2 | 2 | 2 |

The span's 3-sigma extremes from the DAC alone are -4.5% to +4.5% (tt) and -5.3% to +5.2% (ff).
At -5% of span the least overlap (ss 105 C, 34.6% below) would be near 31%, and fmax at ss 0 C
(6.81 GHz) would fall by about 0.4% of f: the range rows hold at the DAC's 3-sigma extremes. With
the present bias block's spread on vbp added they do not (span 3 sigma 68 to 116%), which is M1.

### Nominal LSB over corners (scratch operating point, vr 0.45 V, code 1023)

| corner | before (nA) | after (nA) | change |
|---|---:|---:|---:|
| tt 25 C | 258.40 | 258.65 | +0.1% |
| tt 0 C | 251.92 | 255.15 | +1.3% |
| tt 105 C | 284.39 | 275.42 | -3.2% |
| ss 105 C | 247.06 | 255.84 | +3.6% |
| ss 0 C | 222.48 | 240.81 | +8.2% |
| ff 0 C | 286.05 | 272.51 | -4.7% |
| ff 105 C | 324.43 | 296.37 | -8.6% |

The nominal LSB at tt holds within 2% (0 to 105 C: within 3.2% at 105 C). The corners move
because Npr is long and vbp's diode short (about +5% at ss, -5% at ff), and because the old
chain's 1-fin devices had their own drain-voltage errors (the old LSB spread 1.46 times from ss
0 C to ff 105 C, now 1.23 times). The largest LSB in frequency is at ff 0 C, band 0: 272.5 nA x
3.11 MHz/uA = 0.85 MHz (before, 0.85 MHz), under the 1 MHz of the analog blocks' table.

### Tuning bench at ss and ff

    signoff sim signoff/inudriftlock.toml tune --corner ss --at temp=0,105 -j 1 --out build/tune_ss
    signoff sim signoff/inudriftlock.toml tune --corner ff --at temp=0,105 -j 1 --out build/tune_ff

Commit 45e77f6, 19:28 to 19:46 UTC, one ngspice process at a time. Before: doc/runs/tune-ss.md
and doc/runs/tune-ff.md.

| figure | ss 0 C before | after | ss 105 C before | after | ff 0 C before | after | ff 105 C before | after |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| fmin_ghz | 2.0059 | 2.0044 | 2.1700 | 2.1689 | 3.2652 | 3.2619 | 3.6189 | 3.6167 |
| fmax_ghz | 6.7428 | 6.8135 | 7.0243 | 7.0553 | 9.4767 | 9.4645 | 10.0722 | 10.0151 |
| overlap_pct | 30.58 | 39.08 | 29.97 | 34.59 | 47.65 | 47.64 | 47.71 | 44.65 |
| source_margin_v | 0.0480 | 0.0559 | 0.0180 | 0.0245 | 0.1772 | 0.1866 | 0.1527 | 0.1611 |
| vdd_minus_vr_min_v | 0.1633 | 0.1716 | 0.1718 | 0.1786 | 0.2756 | 0.2853 | 0.2846 | 0.2933 |
| kc_b00_mhz_per_ua | 2.6424 | 2.7675 | 2.3756 | 2.4432 | 2.9838 | 3.1127 | 2.6353 | 2.7095 |
| vbp_shift_codes | 0.005 | 0.006 | 0.191 | 0.207 | 0.006 | 0.007 | 0.227 | 0.268 |
| step_reruns | not printed | 0 | not printed | 0 | not printed | 1 | not printed | 0 |
| cpu_seconds | 582 | 271 | 542 | 159 | 517 | 315 | 494 | 204 |

fmin, fmax, band_overlap and source_margin_v are met at both corners and both temperatures. The
least DAC margin (band 31, code 1023) is 0.0739 V at ss 0 C and 0.0448 V at ss 105 C (0.037 V
before); the least margin is still I0's. vr's ripple top came down by 7 to 10 mV: with a bit on,
its source's drain capacitance (now 32 times larger) sits on vr through the on switch. One run at
ff 0 C (bands 8 to 31, code 0) stopped short and ran again at a 2.5 ps largest step, as the
bench provides.

### Noise into vr (scratch .noise, ss 105 C)

bench/noise_vr.sp with the pump off (kp = 1), code 468, vr at 0.4535 V; the DAC's devices
(xdac) summed and taken through the loop of the jitter record's attempt 1 (Kc 2.1325 MHz/uA,
k_vr 0.902 Kc, bp 0.1234, Ki 2^-2, tau 42.41 ps, fv 6.0351 GHz) with the jitter budget's own
functions. An estimate, not the jitter bench.

| | before | after |
|---|---:|---:|
| the DAC's devices (ps rms, 10 kHz to 100 MHz) | 0.445 | 0.422 |
| largest | Rbd 0.354 | Npd 0.211, Rbd 0.165, Nnm 0.158, Nnd 0.155, Npr 0.155 |

The scratch figure for the old DAC (0.445 ps, Rbd 0.354) reproduces the jitter record's model
bench share (0.462 ps, Rbd 0.37) within 4%. The model bench (jitter row) was not run with the
change.

### Start after power-up

    python3 bench/bias_start.py --out build/bias_start --vr-load

Commit 45e77f6 (the record doc/runs/bias-start.md not rewritten), 2026-12-21 19:55 UTC, 12 runs,
failed_runs 0, cpu_seconds 99.5. The DAC alone within one step (vr held) after 2.0 to 2.6 us
(3.2 to 6.1 us before), with vr on the load 6.7 to 14.9 us (7.3 to 15.2 us). I0 plus the DAC: the
slowest is still ss 0 C, 35.63 us (35.89 us before), with the load 35.48 us (35.75 us). I0's
filter sets the time, so the sequencer's start wait (TWAIT, 16,384 cycles, 65.5 us) stays, with
29.9 us of margin. The vbd filter's poles: 1.7 to 2.1 MHz for Rbd with Cbd and the gates, 0.45
to 0.6 MHz with Npd's 1/gm in series (0.32 MHz before).

### Code changes at the MSB (scratch transient, found here)

A transient at tt with vr held at 0.45 V and the code toggling between 511 and 512 every 4 ns
(bits through 1 kohm, 20 ps edges), 16 periods, against the static currents: each code change
brings 8.2 fC more into vr than the static currents would, 7.9 LSB x cycle, against 2.8 fC (2.7
LSB x cycle) with the old DAC, settled within 0.5 ns. It grows with the units' drain capacitance
on s0 to s9. Weaker dump switches (s9 held at 0.50 V against 0.46 V on) did not change it (8.7
fC), so it is not the nodes' swing. Not a limit of its own. At 0.38 ps a LSB x cycle it is a
phase kick of about 3 ps (1 ps before) each time the loop crosses the MSB transition, which the
loop bench's transistor run includes. Open: the loop's static error and spur at the worst seed
(review M2's test) with it.

## Attempt 2 at match-dac: 10 pF on vbd

Commit ad0f867, 2026-12-21: Cbd 5 to 10 pF (MOM, about 2,000 um2), nothing else. A capacitor moves
no operating point, so the match bench (operating points only) was not run again.

### Jitter budget at ss (schematic sensitivities and device noise, an estimate)

    signoff sim signoff/inudriftlock.toml jitter_budget --corner ss --out build/jitter_ss
    signoff sim signoff/inudriftlock.toml jitter_budget --corner ss --out build/jitter_ss2

The bench fits its own channel: band 3, code 978 (attempt 1) and 980 (attempt 2), N = 24 at
105 C, Kc 2.153 and 2.156 MHz/uA, Ki 2^-1, bp 0.125. The jitter record's runs (code 468) are at
another channel, so the old DAC is compared by the scratch .noise above at the same channel
(code 978, this run's loop).

| | old DAC (scratch) | attempt 1 (bench, 45e77f6) | attempt 2 (bench, ad0f867) |
|---|---:|---:|---:|
| jitter_dac_ps | 0.657 | 0.663 (scratch 0.660) | **0.537** (scratch 0.533) |
| jitter_ps (all sources) | | 1.272 | 1.207 |
| cpu_seconds | | 203 | 168 |

Attempt 1 kept the DAC's noise at the old DAC's within 1% at this channel and lowered it at code
468 (0.445 to 0.422 ps, scratch); attempt 2 takes it 19% below the old DAC's. The scratch .noise
reproduces the bench's DAC figure within 0.6%.

### Start after power-up with 10 pF

    python3 bench/bias_start.py --out build/bias_start2 --vr-load

Commit ad0f867, failed_runs 0, cpu_seconds 87.9. The DAC alone within one step after 2.8 to 3.7 us
(vr held) and 6.7 to 14.8 us (on the load). I0 plus the DAC: slowest ss 0 C, 35.63 us (held) and
35.48 us (load), the same as attempt 1: the start wait (65.5 us) stays. The vbd filter's poles:
1.2 to 1.7 MHz for Rbd with Cbd and the gates, 0.33 to 0.5 MHz with Npd's 1/gm in series.

### Tuning bench with 10 pF

    signoff sim signoff/inudriftlock.toml tune --corner ss --at temp=0,105 -j 1 --out build/tune_ss2
    signoff sim signoff/inudriftlock.toml tune --corner ff --at temp=0,105 -j 1 --out build/tune_ff2

Commit ad0f867, 20:13 to 20:29 UTC, one ngspice process at a time.

| figure | ss 0 C | ss 105 C | ff 0 C | ff 105 C |
|---|---:|---:|---:|---:|
| fmin_ghz | 2.0044 | 2.1689 | 3.2616 | 3.6167 |
| fmax_ghz | 6.8148 | 7.0563 | 9.4647 | 10.0154 |
| overlap_pct | 39.16 | 34.75 | 47.63 | 44.71 |
| source_margin_v | 0.0564 | 0.0248 | 0.1869 | 0.1613 |
| vdd_minus_vr_min_v | 0.1721 | 0.1789 | 0.2856 | 0.2935 |
| kc_b00_mhz_per_ua | 2.7727 | 2.4424 | 3.1122 | 2.7098 |
| vbp_shift_codes | 0.006 | 0.207 | 0.007 | 0.268 |
| step_reruns | 0 | 0 | 0 | 0 |
| cpu_seconds | 225 | 203 | 196 | 177 |

Every row is met, and every figure is within 0.5% of attempt 1's (fmin and fmax within
0.02%, overlap within 0.2 points, source_margin_v within 0.5 mV).
