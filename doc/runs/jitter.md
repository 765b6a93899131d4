# Run record: the jitter estimate at the slow corner

An ESTIMATE of the locked loop's integrated random jitter, 10 kHz to 100 MHz at clk_out, from the
schematic's simulated sensitivities and device noise (model/idl_budget.py; ngspice has no
periodic noise analysis and its devices are silent in transient, so no run shows jitter). The row
`jitter` (at most 5 ps at ss, stretch 4 ps) reads the model bench, which calls the budget's
`estimate()` at the slow corner's channel (N = 24) and temperature (105 C). Corner ss: 0.665 V,
105 C, rscale = cscale = 1.15, cwire 0.15 fF. Schematic: transistors, nothing drawn.

## Where it stands

**Met: 1.41 ps at ss** (model bench at 84a6322, below, and the same 1.40736 ps at d89cc65 and
495ae20, whose changes touch only the behavioural loop deck), against 13.9 ps in the CI run of
8ac3925.
The cause of the 13.9 ps and its fix: doc/notes/jitter-bias-noise.md.

| run | commit | circuit | jitter_ps | bias | iref | DAC | ring | TDC bits | rest | cpu_seconds |
|---|---|---|---|---|---|---|---|---|---|---|
| CI run (doc/runs/ci.md) | 8ac3925 | I0's gate 100 kohm, 1 pF; vbd 200 fF, no resistor | 13.90 | 13.46 | 3.06 | 1.60 | 0.45 | 0.21 | < 0.05 each | 765 |
| attempt 1 (below) | 2191eb4 | I0's gate 100 kohm, 25 pF; vbd behind 100 kohm, 5 pF | 1.440 | 1.211 | 0.322 | 0.465 | 0.489 | 0.209 | < 0.05 each | 759 |
| the same circuit, the bench's cost changes (below) | 84a6322 | as attempt 1 | 1.407 | 1.175 | 0.314 | 0.462 | 0.491 | 0.209 | < 0.05 each | 611 |
| the same, the loop deck's changes (build/h-model-ss4) | 495ae20 | as attempt 1 | 1.407 | 1.175 | 0.314 | 0.462 | 0.491 | 0.209 | < 0.05 each | 530 |

All in ps rms (each source in power), estimates. "rest": divider and PFD edges 0.049, reference
0.038, pump 0.023, buffer 0.017 ps.

## Attempt 1 at jitter: gate filters on I0 and on the DAC's vbd

**Change** (commit 2191eb4): analog/idl_bias.sp, I0's gate filter 100 kohm with 25 pF in place of
1 pF (pole 64 kHz, 48 kHz at ss); analog/idl_dac.sp, the units' gate vbd behind 100 kohm from the
DAC's PMOS diode, with 5 pF (pole 320 kHz) in place of 200 fF on the diode. Both resistors' own
noise is in the budget (the .noise decks hold every device of both blocks; Rf0 and Rbd are the
largest of their blocks, below). The ISF deck now also holds vr at its running value in its
operating point (doc/notes/bias-filter-start.md). Sizes from a hand computation on the CI run's
ISF and loop with the changed circuit's .noise (Cf0 10 / 20 / 25 / 30 pF: 2.6 / 1.6 / 1.4 / 1.3 ps
in all; the note).

**Run.** `signoff sim signoff/inudriftlock.toml model --corner ss --out build/h-model-ss`, commit
2191eb4, 2026-12-21 04:41 to 04:56 UTC, with the tuning bench at tt running beside it.

**Figure: 1.44 ps, met** (stretch 4 ps met). The channel: N = 24 at 105 C, band 2, code 457, kp 1,
Ki 2^-2, bp 0.1235, tau 42.41 ps, Kc 2.1325 MHz/uA. ISF run: the ring at 6.0335 GHz, vr 0.4533 V
(held at 0.4530 V in the operating point), 1.8487 mA, the law's current at the code within 0.1%;
k_vr 0.929 Kc; the largest standard error of a kick 0.00055 rad/fC against h_o1's rms 0.0111
(the last two from the run's own ISF table through the budget's functions, by hand, which gave
the run's 1.4396 ps again). bandwidth and peaking were met at every channel in the same run
(5.74 to 7.79 MHz, 0.55 to 1.12 dB). cpu_seconds 759: fits 383, behavioural runs 252, the estimate
about 124 (the ISF transient 118 s of wall time).

## The same circuit with the bench's cost changes (commit 84a6322)

`signoff sim signoff/inudriftlock.toml model --corner ss --out build/h-model-ss2`, 2026-12-21 05:04
to 05:16 UTC, beside the model bench at tt. The changes (doc/runs/model.md, section Cost): the
ring's fifth fit point at band 15, code 0; the ISF's largest step a fiftieth of a cycle (was a
hundredth); the loop deck's .save. **1.407 ps**, met. The channel: band 2, code 468 (the fit point
moved the law's code by 11), kp 1, Ki 2^-2, bp 0.1234. ISF: 6.0351 GHz, vr 0.4535 V, 1.8508 mA,
87 s; k_vr 0.902 Kc (1.540 ps had Kc been taken); the largest kick error 0.00053 rad/fC against
h_o1's rms 0.0111. cpu_seconds 611: fits 253, behavioural runs 266, the estimate about 92.

Device by device (the run's own noise tables and ISF through the budget's functions, by hand; ps):
I0's filter resistor Rf0 0.93, I0's source Np0 0.55, the NMOS diode Nnd 0.38, the DAC's filter
resistor Rbd 0.37, the bench's iref mirror 0.23 and 0.22, Nnm 0.20, Npd 0.13, then the DAC's
reference chain and units at 0.08 to 0.13 each. The bias, iref and DAC together: 1.30 ps, inside
the architecture's 1.5 ps for bias and DAC (InuDriftLock: architecture and budgets, Budgets).

Phase noise by source: doc/plots/phase_noise_ss.png, drawn from this run's phase_noise.csv (which the
model bench now writes) by `python3 model/idl_budget.py plot CSV PNG`. The total peaks near
-90 dBc/Hz from 50 kHz to 500 kHz, the bias block's noise inside the loop's bandwidth, where before it
peaked at -75 dBc/Hz near 1 MHz.

## The budget's own bench against the model bench (make jitter-budget)

The bench jitter_budget (model/idl_budget.py with its own fits: the tuning bench's band and code
nearest fv, the pump's charge slope, the TDC's delay-path tau) now lives in bench/sweeps.toml and
runs as `make jitter-budget`. Its estimate is the same function that the model bench calls, so it
is a cross-check of the model bench's operating point, not a second row.

    signoff sim bench/sweeps.toml jitter_budget --corner ss --out build/jitter-ss   (commit 2e00b99, 2026-12-21 23:59 UTC)

| run | commit | band, code | kp, Ki | bp | tau | k_vr | jitter_ps | bias | DAC | ring | iref | TDC bits | cpu_seconds |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| jitter_budget (above) | 2e00b99 | 3, 954 | 2, 2^-1 | 0.1454 | 42.41 ps | 0.872 Kc | 1.115 | 0.826 | 0.485 | 0.430 | 0.259 | 0.260 | 153 |
| model bench, CI run (doc/runs/ci.md) | a2e9a14 | 2, 418 | 2, 2^-1 | 0.1494 | 51.75 ps | 0.941 Kc | 1.132 | 0.937 | 0.270 | 0.449 | 0.240 | 0.261 | 486 (the whole bench) |

Estimates in ps rms, schematic sensitivities and device noise. The circuits are the same (the
cells differ between the two commits in comments only). The totals agree within 0.02 ps; the
shares move with the code (the DAC's share is larger at code 954 than at 418), and k_vr with the
ring's current. The budget's bench takes the delay path's tau estimate, the model bench the TDC's
fitted 1/(2 gain) at 105 C. The model bench's estimate and its phase noise plot stay the row's and
doc/plots/phase_noise_ss.png; `make jitter-budget` draws its own plot in build/jitter_budget/.

## The DC operating point with the filters (tuning bench at tt)

`signoff sim signoff/inudriftlock.toml tune --corner tt --out build/h-tune-tt`, commit 2191eb4,
2026-12-21 04:41 to 04:59 UTC, both points (tt at 0 and 105 C), 64 band and code points each,
against the CI run of 8ac3925 point by point: the ring's current within -111 to +284 ppm, vr within
0.1 mV, the frequencies 0 to 0.10% lower (-1038 to +112 ppm, mean -561 ppm at 0 C and -253 ppm at
105 C; the largest at the slow bands and code 1023; the run's own f_settle_ppm, the change between
the two halves of a count, 327 and 523 ppm, and 263 and 354 in the CI run); I0's source margin 0.1 to 0.9 mV less.
fmin 2.5464 / 2.8042 GHz, fmax 8.0346 / 8.503 GHz, band overlap 39.14 / 39.23% (0 / 105 C): rows
met as before. The vbp check: 0.006 codes. cpu_seconds 533 and 490 (the CI run: 533 and 531). The currents are the DC
operating point and did not move. The frequencies moved at the same current, and both filters
move them: by hand (the tuning bench's `simulate_many` at tt, 0 C, on the CI run's netlist with
the old bias and DAC, with the new bias and the old DAC, and with both new; 2026-12-21), band 28,
code 1023: 2.99606, 2.99430 and 2.99305 GHz at 2.04969, 2.04958 and 2.04954 mA; band 0, code 0
(no DAC unit into vr): 7.35287, 7.35174 and 7.35174 GHz. So the bias's filter takes 154 to 587 ppm
and the DAC's up to 418 ppm more where its units feed vr, most at the slow bands. A reading, not
checked further: with the small capacitors the sources' gates followed vr's ripple through their
gate-drain capacitance, so their current moved against vr within each cycle; with the large ones it
does not. The ring's laws are fitted from the same circuit in every bench run, so nothing downstream
leans on the old frequencies.

## Before the filters (1 pF on I0's gate): the budget's own bench at ss, 2026-12-20


An ESTIMATE of the locked loop's integrated random jitter, 10 kHz to 100 MHz at clk_out, from the
schematic's simulated sensitivities and device noise (ngspice has no periodic noise analysis and
its devices are silent in transient; no run shows jitter). Method: the module's text
(InuDriftLock: architecture and budgets, section Model).

    signoff sim signoff/inudriftlock.toml jitter_budget --corner ss --out build/jitter-jitter_budget-ss

ss: 0.665 V, 105 C, N = 24 (6.0 GHz), rscale = cscale = 1.15, cwire 0.15 fF. Schematic
(transistors; nothing is drawn). Started five times on 2026-12-20 (UTC): 23:08, stopped in its fits
(a cell missing from the bench's list); 23:12, void (the 2 pi error: 76.5 ps, bias 72.3 ps); 23:20
and 23:30, identical to every printed digit, 12.18 ps with the vr sources through Kc (void since:
doc/notes/jitter-vr-current-share.md); 23:40, the figures below: **10.10 ps**. The first two
failures are in doc/notes/jitter-budget-bench.md. Every run that got past its fits fitted the same
band, code and gains (the fits and the transient are deterministic).

### What the run fitted (the tuning, pump and TDC benches' functions, at the corner)

| quantity | value |
|---|---|
| band, code nearest 6.0 GHz | band 1, code 791 (band 0 at code 512 ran at 6.148 GHz; band 1 at codes 512 and 768 gave Kc and the code) |
| Kc (secant between codes 512 and 768 of band 1) | 2.157 MHz/uA |
| DAC step | 167.8 nA |
| pump: charge slope at kp = 1 (the kp that puts bp nearest 0.135) | 350.3 uA |
| tau | 49.69 ps |
| bp, Ki (the loop bench's design step) | 0.1259, 2^-1 |
| ring in the ISF run | 6.0068 GHz, vr 0.4548 V, 1.858 mA |

### The ring's impulse sensitivity (one transient, 24 kicks into o1 and 8 into vr, 2 fC each)

- o1: h from +0.0172 rad/fC (just after o1 rises) to -0.0067 rad/fC (near mid-cycle); rms over the
  cycle 0.0102 rad/fC, mean 0.0052 rad/fC. The large mean is the current-fed ring's: a charge put
  into a stage node while its PMOS conducts ends in vr, which sets the frequency.
- vr: 0.0093 to 0.0136 rad/fC; its mean is 0.83 times 2 pi Kc: a current into vr divides between
  the ring and I0's output conductance (its source sits at the edge of saturation at ss), so 0.83
  of it reaches the ring (doc/notes/jitter-vr-current-share.md; Kc itself checked by hand at codes
  759, 791 and 823: 2.151 MHz/uA, 0.997 of the fit). The estimate takes k_vr = 0.83 Kc for every
  current into vr; with Kc it would read 12.18 ps (`jitter_with_kc_ps`).
- Fit error: the largest standard error of a kick's phase step is 0.00074 rad/fC.
- Kick size (by hand, the same transient with 1 fC kicks, at ss, band 1, code 791, 2026-12-20): the
  1 fC ISF, interpolated to the 2 fC kicks' phases, differs by 0.0008 rad/fC rms (8% of h's rms),
  the largest difference 0.0038 rad/fC at the one kick that fell 2.7 ps after o1's rising crossing;
  the cycle means agree within 0.3% (o1) and 1.8% (vr). The run is linear enough at 2 fC.

### The estimate

| source | how | ps rms | share of the power |
|---|---|---|---|
| bias mirror (idl_bias: NMOS and PMOS diodes, mirror, vbp filter resistor, I0 source) | .noise, vr held; k_vr; 1/(1+L) | 9.547 | 89.3% |
| iref (the bench's PMOS mirror, standing for the reference current's source) | .noise, vr held; k_vr; 1/(1+L) | 2.509 | 6.2% |
| DAC (idl_dac at code 791: its reference mirror and units) | .noise, vr held; k_vr; 1/(1+L) | 2.095 | 4.3% |
| ring (idl_ring's devices, three stages) | .noise at 24 points of the cycle; ISF; 1/(1+L) | 0.4665 | 0.21% |
| TDC bits (first-order delta-sigma quantisation and the DAC's truncation, Ki^2/3 + 1/12 LSB^2) | linear model; g; 1/(1+L) | 0.2032 | 0.04% |
| divider and PFD edges (18 gates at 42.5 fs each: sqrt(kT/C)/slew, C = 2 fF x cscale, 15 ps edges) | stated; L/(1+L) | 0.0497 | < 0.01% |
| reference (assumed: -135 dBc/Hz at 10 kHz, -20 dB a decade, floor -158 dBc/Hz at 250 MHz) | stated; L/(1+L) | 0.0384 | < 0.01% |
| pump (idl_pump at kp = 1, both halves on for an assumed 25 ps a cycle: the PFD's reset pulse, 18.2 ps at tt in the run "PFD and proportional pump at tt", not measured at ss) | .noise on less off; k_vr; 1/(1+L) | 0.0207 | < 0.01% |
| buffer (5 gates to clk_out, outside the loop) | stated | 0.0173 | < 0.01% |
| **total (sum in power)** | | **10.10** | |

Specification: at most 5 ps at the slow corner (stretch 4 ps): **not met** (10.1 ps). The cause
and the fix, which lies in the bias block and the DAC, are in doc/notes/jitter-bias-noise.md. The
architecture's budget for the same sources (ps): ring 2.5 (estimated 0.47), bias and DAC 1.5
(estimated 10.1 with iref), pump 1 (0.02), TDC bits 1 (0.20), divider and buffer 0.5 (0.05).

Phase noise by source at clk_out: doc/plots/phase_noise_ss.png (made from this run's phase_noise.csv by
`python3 model/idl_budget.py plot`); the total peaks at -75 dBc/Hz near 1 MHz, where the bias's
noise is filtered only above 1.2 MHz and the loop suppresses the ring's frequency noise by 16 dB.

What-if on the same run's noise tables and loop (a hand computation with the module's functions:
the densities of the devices behind the vbp filter multiplied by |1 + jf/fp|^2 / |1 + jf m/fp|^2,
fp = 1.2 MHz; no circuit changed or simulated): with the pole moved down m = 10, 30 and 100 times
the vbp path (diodes, filter resistor, iref) would give 1.66, 0.60 and 0.19 ps, against 9.84 ps
now; the I0 source's own noise stays at 0.70 ps.

### Cost

CPU (the bench's figure cpu_seconds, self and children): 350, 385 and 381 s in the three runs at
ss, on a machine with about ten busy cores; of it, the estimate itself (the ISF transient and 26
.noise decks, what the model bench pays) 126 and 109 s (`estimate_cpu_seconds`), the ISF transient
alone 107 s of wall time; the rest is the fits (three tuning points, the pump's four DC points and
two charge-slope transients, tau). One ngspice process at a time.

### Not included, or taken as stated

- The TDC's own comparator and delay-line noise (its decisions are exact apart from quantisation),
  supply noise, the ring's stages 2 and 3 taken equal to stage 1 (the buffer loads o3 only), the
  ISF at one band and code, the sources into vr at vr's mean (its ripple is not followed), the
  ring's device noise split into white (its value at f_ring) and flicker (the rest below).
- The loop is the linear sampled loop of the loop's equations; the PFD's pulse is taken as the
  loop equations' proportional step. Flicker noise of the divider, PFD and buffer is not counted.
- The transistor ring at the loop's code is 6.8 MHz off fv in the ISF run; the estimate's
  timing uses the measured ring frequency.

### The typical corner (for comparison; no row)

    signoff sim signoff/inudriftlock.toml jitter_budget --corner tt --out build/jitter-jitter_budget-tt

tt: 0.70 V, 25 C, N = 20 (5.0 GHz), started 2026-12-20 23:49 UTC. Fitted band 11, code 773 (the
band search lands one band above the loop bench's band 10 at code 366; both bracket 5 GHz), Kc
1.860 MHz/uA, DAC step 190.8 nA, Ip 433.2 uA at kp = 2, tau 38.30 ps, bp 0.1611, Ki 2^-1; the
ring at 5.0069 GHz in the ISF run; k_vr 0.875 Kc. Estimate **12.07 ps** (13.80 ps with Kc): bias
11.54, iref 2.866, DAC 2.045, ring 0.351, TDC bits 0.213, divider and PFD 0.051, reference 0.043,
pump 0.034, buffer 0.017 ps. CPU 526 s (the estimate itself 136 s). The bias's share is as large
at tt as at ss: its cause is the mirror's ratio and the filter's pole, not the corner.

### Open

- The estimate at ff and with doubled wire loads: not run.
- The model bench (another part) calls `estimate(corner, params)` and prints model.jitter_ps for
  the row; this record's figure comes from the budget's own command bench, which no row reads.
