# Run record: the jitter budget (model/idl_budget.py) at the slow corner

An ESTIMATE of the locked loop's integrated random jitter, 10 kHz to 100 MHz at clk_out, from the
schematic's simulated sensitivities and device noise (ngspice has no periodic noise analysis and
its devices are silent in transient; no run shows jitter). Method: the module's text
(InuDriftLock: architecture and budgets, section Model).

    signoff sim signoff/inudriftlock.toml jitter_budget --corner ss --out build/jitter-jitter_budget-ss

ss: 0.665 V, 105 C, N = 24 (6.0 GHz), rscale = cscale = 1.15, cwire 0.15 fF. Schematic
(transistors; nothing is drawn). Started five times on 2026-12-20 (UTC): 23:08, stopped in its fits
(a cell missing from the bench's list); 23:12, void (the 2 pi error: 76.5 ps, bias 72.3 ps); 23:20
and 23:30, identical to every printed digit, 12.18 ps with the vr sources through Kc (void since:
docs/notes/jitter-vr-current-share.md); 23:40, the figures below: **10.10 ps**. The first two
failures are in docs/notes/jitter-budget-bench.md. Every run that got past its fits fitted the same
band, code and gains (the fits and the transient are deterministic).

## What the run fitted (the tuning, pump and TDC benches' functions, at the corner)

| quantity | value |
|---|---|
| band, code nearest 6.0 GHz | band 1, code 791 (band 0 at code 512 ran at 6.148 GHz; band 1 at codes 512 and 768 gave Kc and the code) |
| Kc (secant between codes 512 and 768 of band 1) | 2.157 MHz/uA |
| DAC step | 167.8 nA |
| pump: charge slope at kp = 1 (the kp that puts bp nearest 0.135) | 350.3 uA |
| tau | 49.69 ps |
| bp, Ki (the loop bench's design step) | 0.1259, 2^-1 |
| ring in the ISF run | 6.0068 GHz, vr 0.4548 V, 1.858 mA |

## The ring's impulse sensitivity (one transient, 24 kicks into o1 and 8 into vr, 2 fC each)

- o1: h from +0.0172 rad/fC (just after o1 rises) to -0.0067 rad/fC (near mid-cycle); rms over the
  cycle 0.0102 rad/fC, mean 0.0052 rad/fC. The large mean is the current-fed ring's: a charge put
  into a stage node while its PMOS conducts ends in vr, which sets the frequency.
- vr: 0.0093 to 0.0136 rad/fC; its mean is 0.83 times 2 pi Kc: a current into vr divides between
  the ring and I0's output conductance (its source sits at the edge of saturation at ss), so 0.83
  of it reaches the ring (docs/notes/jitter-vr-current-share.md; Kc itself checked by hand at codes
  759, 791 and 823: 2.151 MHz/uA, 0.997 of the fit). The estimate takes k_vr = 0.83 Kc for every
  current into vr; with Kc it would read 12.18 ps (`jitter_with_kc_ps`).
- Fit error: the largest standard error of a kick's phase step is 0.00074 rad/fC.
- Kick size (by hand, the same transient with 1 fC kicks, at ss, band 1, code 791, 2026-12-20): the
  1 fC ISF, interpolated to the 2 fC kicks' phases, differs by 0.0008 rad/fC rms (8% of h's rms),
  the largest difference 0.0038 rad/fC at the one kick that fell 2.7 ps after o1's rising crossing;
  the cycle means agree within 0.3% (o1) and 1.8% (vr). The run is linear enough at 2 fC.

## The estimate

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
and the fix, which lies in the bias block and the DAC, are in docs/notes/jitter-bias-noise.md. The
architecture's budget for the same sources (ps): ring 2.5 (estimated 0.47), bias and DAC 1.5
(estimated 10.1 with iref), pump 1 (0.02), TDC bits 1 (0.20), divider and buffer 0.5 (0.05).

Phase noise by source at clk_out: docs/phase_noise_ss.png (made from this run's phase_noise.csv by
`python3 model/idl_budget.py plot`); the total peaks at -75 dBc/Hz near 1 MHz, where the bias's
noise is filtered only above 1.2 MHz and the loop suppresses the ring's frequency noise by 16 dB.

What-if on the same run's noise tables and loop (a hand computation with the module's functions:
the densities of the devices behind the vbp filter multiplied by |1 + jf/fp|^2 / |1 + jf m/fp|^2,
fp = 1.2 MHz; no circuit changed or simulated): with the pole moved down m = 10, 30 and 100 times
the vbp path (diodes, filter resistor, iref) would give 1.66, 0.60 and 0.19 ps, against 9.84 ps
now; the I0 source's own noise stays at 0.70 ps.

## Cost

CPU (the bench's figure cpu_seconds, self and children): 350, 385 and 381 s in the three runs at
ss, on a machine with about ten busy cores; of it, the estimate itself (the ISF transient and 26
.noise decks, what the model bench pays) 126 and 109 s (`estimate_cpu_seconds`), the ISF transient
alone 107 s of wall time; the rest is the fits (three tuning points, the pump's four DC points and
two charge-slope transients, tau). One ngspice process at a time.

## Not included, or taken as stated

- The TDC's own comparator and delay-line noise (its decisions are exact apart from quantisation),
  supply noise, the ring's stages 2 and 3 taken equal to stage 1 (the buffer loads o3 only), the
  ISF at one band and code, the sources into vr at vr's mean (its ripple is not followed), the
  ring's device noise split into white (its value at f_ring) and flicker (the rest below).
- The loop is the linear sampled loop of the loop's equations; the PFD's pulse is taken as the
  loop equations' proportional step. Flicker noise of the divider, PFD and buffer is not counted.
- The transistor ring at the loop's code is 6.8 MHz off fv in the ISF run; the estimate's
  timing uses the measured ring frequency.

## The typical corner (for comparison; no row)

    signoff sim signoff/inudriftlock.toml jitter_budget --corner tt --out build/jitter-jitter_budget-tt

tt: 0.70 V, 25 C, N = 20 (5.0 GHz), started 2026-12-20 23:49 UTC. Fitted band 11, code 773 (the
band search lands one band above the loop bench's band 10 at code 366; both bracket 5 GHz), Kc
1.860 MHz/uA, DAC step 190.8 nA, Ip 433.2 uA at kp = 2, tau 38.30 ps, bp 0.1611, Ki 2^-1; the
ring at 5.0069 GHz in the ISF run; k_vr 0.875 Kc. Estimate **12.07 ps** (13.80 ps with Kc): bias
11.54, iref 2.866, DAC 2.045, ring 0.351, TDC bits 0.213, divider and PFD 0.051, reference 0.043,
pump 0.034, buffer 0.017 ps. CPU 526 s (the estimate itself 136 s). The bias's share is as large
at tt as at ss: its cause is the mirror's ratio and the filter's pole, not the corner.

## Open

- The estimate at ff and with doubled wire loads: not run.
- The model bench (another part) calls `estimate(corner, params)` and prints model.jitter_ps for
  the row; this record's figure comes from the budget's own command bench, which no row reads.
