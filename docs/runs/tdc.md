# TDC run record (first cut, tt: 0.7 V, 25 C, cscale = rscale = 1)

## Bench `tdc` (bench/tdc.py): not completed

    signoff sim signoff/inudriftlock.toml tdc --corner tt --out /tmp/work_tdc/signoff -j 1

The bench as written (div from the transistor divider at N = 16 and 24 through idl_buf, 4 TDCs on
one divider per deck, 12 points per N, 4 + 32 + 3 reference cycles a deck, 3 ngspice processes)
was stopped by sign-off at its 30-minute limit while the first three N = 16 decks were still
running (25 min of CPU each at that point). It printed no figures. Cause: the runs through idl_buf
stop with "timestep too small" at a 5 ps maximum step (docs/notes/tdc-convergence.md), so the bench
uses 2 ps, and a deck of 4 TDCs with the divider takes well over 30 minutes of CPU. To close: a
larger `minutes` for the bench, fewer cycles or points, or a buffer that runs at a 5 ps step.

A second attempt (the same command, `--out` in a work folder) with the bench trimmed to 6 points over
+-2 tau, 2 over the whole cycle and 2 of duty for each N, 5 TDCs a deck, 16 counted cycles and 2
ngspice processes, on a machine loaded with the CI run's nine benches, had finished no deck after
55 minutes (the first two N = 16 decks were still running) and was stopped. No figure with the
real divider exists yet: open as `tdc-real-divider` in signoff/pending.

## Hand sweep with a pulse-fed div (tt)

The same TDC (analog/idl_tdc.sp with its leaves) with div from a 250 MHz pulse through 1 kohm into
a kit INVx2 (high 300 ps), ref the same way; bias diodes of 2 fins at 10 uA each (resistor-fed,
5 uA a fin); 5 ps maximum step; 4 warm-up and 32 counted reference cycles, bit sampled at div's
rising edge. Script: /tmp/work_tdc/pulse_sweep.py (work folder, not part of the project), three
decks of four TDCs.

| e (ps) | ref duty | density | tau at the gate (ps) | max abs(vint - vcm) (mV) |
|---:|---:|---:|---:|---:|
| -79.5 | 50% | 0.000 | - | 309 (saturated) |
| -49.6 | 50% | 0.000 | - | 55 |
| -29.7 | 50% | 0.156 | 43.8 | 49 |
| -10.1 | 50% | 0.375 | 43.1 | 34 |
| 10.2 | 50% | 0.594 | 43.4 | 36 |
| 30.2 | 50% | 0.875 | 44.5 | 47 |
| 50.3 | 50% | 1.000 | - | 75 |
| 80.1 | 50% | 1.000 | - | 380 (saturated) |
| -332.9 (case 1: div high 300 ps, falls before ref rises) | 50% | 0.000 | - | 356 |
| -1500.0 | 50% | 0.000 | - | 512 |
| 0.0 | 40% (case 2) | 0.500 | 42.5 | 24 |
| 0.0 | 60% (case 2) | 0.500 | 42.5 | 23 |

Fit over |e| <= 30 ps (50% duty): **gain 0.01095 per ps, zero +1.53 ps.**
- Gain target (design review R1): within 25% of 1/(2 tau) = 0.0125 per ps at tau = 40 ps: -12%,
  met. Against the measured tau of about 43.5 ps, 1/(2 tau) = 0.0115 per ps: -5%.
- Zero target: within 2 ps: +1.53 ps, met (32-cycle densities; one count is about 2.7 ps of e).
- Case 1: div 333 ps early and already low when ref rises: density 0 (div early, ring fast, bit
  asks for a slower ring): right sign. -1500 ps: 0, right sign. +1500 ps was not run.
- Case 2: at 40% and 60% ref duty the density at e = 0 is 0.500, as at 50%; only e = 0 was run.
- Integrator swing inside +-tau: at most 55 mV from vcm (limit 150 mV).

Not shown by this sweep: the real divider's div (N = 16, 24), +1500 ps, duty at e != 0.

## Leaf measurements (hand decks, tt)

- idl_mux2: rising-edge skew a path to b path 0.013 ps (falling 0.016 ps); about 10.6 ps a mux.
- tau: muxA + idl_tdc_delay as loaded in the TDC, 41.3 ps at the gate's inputs (c2a - c1a
  between the two select states, e = -20 ps, pulse-fed) in one run, 42.5 to 44.5 ps in the sweep
  above. An earlier sizing measured 40.6 ps at tt, 52.2 ps at ss (0.665 V, 105 C) and 34.1 ps at
  ff (0.735 V, 0 C) in the characterisation deck: +28% / -16%, outside +-25% at ss (not rerun
  with the final sizing).
- idl_tdc_gate (clocks through idl_mux2, loaded by idl_tdc_cp): up 20.23 ps for an edge
  difference of 20.00 ps and 40.99 ps for 40.21 ps; dn 19.94 ps for 20.00 ps and 40.28 ps for
  40.21 ps (c1a high 2 ns, c2a high 300 ps). cmpclk rises about 180 ps after the later edge.
- idl_tdc_cp: charge per cycle read from vint in the same runs, as ps of 20 uA into 30 fF:
  up 20.0 and 39.5 ps for the pulses above, dn 21.3 and 42.3 ps: the UP source delivers about 6%
  less than the DN sink with this bench bias. The 2% mismatch check (zero shift <= 0.5 ps) was
  not run.
- idl_strongarm: 5 mV decided in 44 ps and 55 ps (clock 50% to q 50%), 1 mV in 50 and 61 ps.
