# Run record: the pump sized for matching

The proportional pump (idl_pump, nu = 4 as in idl_pll) was resized so that UP less DN with both
switches on stays within 5% of Ip at 3 sigma over the corners, with the threshold mismatch law of
"InuDriftLock: architecture and budgets" (section Budgets; design review of the second loop, M3).
Every figure is from the schematic, ngspice 45, one thread.

## The cell

| part | before (fee85a5) | after |
|---|---|---|
| UP sources, a unit | nu fins, l = 20n | 8 nu fins, l = 120n, behind 11.4 kohm / nu (about 30 mV) |
| DN sinks, a unit | rvt, nu fins, l = 20n | slvt, 4 nu fins, l = 80n, behind 83 kohm / nu (about 0.2 V) |
| replica | 2 units (1/10 of kp = 10) | 20 units (the kp = 10 branch), switches 40 nu fins |
| amplifier pair; loads; tail | 2 fins; 1 fin; 1 fin, all l = 20n | 64 fins l = 100n; 32 fins l = 160n; 2 fins l = 20n |
| compensation on vgn | 500 fF to VSS | 500 fF in series with 1 kohm (zero near 320 MHz) |
| switches and their drivers | | unchanged |

The resistors are ideal and follow rscale. The replica draws its Ip all the time: the idle pump
draws 213.4 uA from VDD at tt (vr 0.432 V, kp = 10) against 24.9 uA before, 0.149 mW against
0.017 mW (operating point, scratch deck). The budget line for PFD, pump and TDC is 0.5 mW.

## Attempts

Scratch scripts under /tmp/h-pump (not in the repository) ran operating points over 30 seeds
(numpy default_rng(20261220 + k), the law of bench/offset.py, every device of idl_pump and
idl_bias drawn, vr held, kp = 10, iref 10 uA, I0 into 0.45 V) and one device at a time at one
sigma. |mean| + 3 sigma of (UP less DN) / Ip:

| attempt | change | tt, vr 0.5 V | ss, vr 0.5 V | ff, vr 0.5 V | result |
|---|---|---:|---:|---:|---|
| before | fee85a5 | 69.1% | 57.3% | 82.8% | misses |
| 1 | long degenerated sources and sinks, 1:1 replica, pair 32 fins l = 100n, loads 8 fins l = 200n | 2.74% | **46.9%** | 3.29% | misses at ss: the pair in triode (doc/notes/pump-amp-headroom.md) |
| 2 | loads 32 fins l = 160n, pair 64 fins; source resistors 11.9 to 11.4 kohm / nu to centre Ip | 2.73% | 3.44% | 3.44% | meets; rang after a step of vr (doc/notes/pump-replica-ringing.md) |
| 3 | 1 kohm in series with the 500 fF | as 2 (DC alike) | as 2 | as 2 | committed, e2dcfa5 |

Attempt 3 in the scratch script at more operating points (tt / ss / ff, bias and pump drawn): at
the corners' vr near 5 GHz 2.51 / 2.30 / 3.04%; at ss with vr 0.515 V (VDD - vr = 0.15 V, the
top of vr there) 4.38%; at kp = 00 3.15% (tt) and 3.48% (ss); at kp = 11 2.64% (tt). One device at
a time at tt (linear sum 0.82% sigma): the replica's source 0.49% of Ip a sigma, the base source
0.41%, the replica's sink 0.29%, the kp1 source 0.27%, the base sink 0.24%, the amplifier's pair
and loads 0.05 to 0.07% each.

## The mismatch bench

Bench `match` (bench/match.py) from branch h-match, cherry-picked onto h-pump at 1795882 (the cell
as at e2dcfa5), 2026-12-21 19:46 to 19:49 UTC, one run at a time:

    signoff sim signoff/inudriftlock.toml match --corner tt --out build/match_tt
    signoff sim signoff/inudriftlock.toml match --corner ss --out build/match_ss
    signoff sim signoff/inudriftlock.toml match --corner ff --out build/match_ff

Every case reached its end (cases_stopped_short = 0, retries = 0). signoff's exit is 1 because
the bias's and the DAC's rows still miss.

| figure (bench match) | tt | ss | ff | before (doc/runs/match.md, 8f09cf2) | budget |
|---|---:|---:|---:|---|---:|
| updn_3sigma_pct | **2.57** | **2.86** | **3.01** | 76.74 / 58.57 / 89.08 | <= 5 |
| updn_mean_pct | -0.104 | +0.13 | -0.155 | -2.421 / -1.023 / -3.486 | |
| updn_nominal_pct | -0.001 | +0.084 | -0.020 | -0.103 / -0.024 / -0.320 | |
| ip_nominal_ua | 204.4 | 207.7 | 210.15 | 203.71 / 187.37 / 220.96 | |
| ip_3sigma_pct | 68.21 | 50.36 | 80.49 | 83.05 / 60.07 / 98.06 | <= 10 |
| cpu_seconds | 66 | 70 | 102 | 54 / 70 / 91 | |

Ip's spread is still the bias block's (its roots are being resized on another branch). The
pump's own share, with the pump's devices drawn alone (scratch script, vr at the corners' values):

| Ip, 3 sigma over 30 seeds, pump drawn alone | tt | ss | ff |
|---|---:|---:|---:|
| before | 12.80% | 9.20% | 15.04% |
| after | 1.56% | 1.14% | 1.85% |

## The loop's fit

bench/pump_fit.py's pump_currents and pump_charge at kp = 1, called as model/idl_model.py calls
them (nu = 4, vr at the loop's fitted value: 0.4306 / 0.4521 / 0.4163 V), from a scratch script
with the corner's models, temperature and params, the netlist of idl_pfd, idl_pump, idl_bias and
the kit's INVx2_ASAP7_75t_R. Before: fee85a5's cell; after: the cell at e2dcfa5.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---:|---:|---:|---:|---:|---:|
| DC Ip, kp = 00 (uA) | 142.37 | 142.77 | 132.17 | 146.46 | 152.50 | 145.19 |
| DC Ip, kp = 01 | 172.88 | 173.36 | 160.49 | 177.78 | 185.17 | 176.30 |
| DC Ip, kp = 10 | 203.39 | 203.95 | 188.80 | 209.10 | 217.85 | 207.41 |
| DC Ip, kp = 11 | 233.90 | 234.53 | 217.13 | 240.43 | 250.53 | 238.51 |
| charge slope near e = 0, kp = 01 (uA) | 346.2 | 323.8 | 342.5 | 352.5 | 391.3 | 346.2 |
| slope / DC | 2.003 | 1.867 | 2.134 | 1.983 | 2.113 | 1.964 |
| Q0 (fC a cycle) | +2.035 | +3.595 | +0.810 | +2.240 | +0.315 | +3.665 |
| CPU (s) | 56 | 48 | 43 | 39 | 46 | 53 |

- Nominal Ip at tt moves by +0.28% at every kp. Over the corners Ip now stays within 3% of tt,
  where the plain mirror moved -7% (ss) and +7% (ff): the long, degenerated sources do not track
  the bias block's l = 20n diode as a plain mirror does.
- The charge slope moves by -6.5% at tt, +2.9% at ss and -11.5% at ff. The same netlist with its
  lines reordered gave 330.0 uA at tt (Q0 +3.570 fC): the slope measure scatters by about 2%.
- Q0 rises by 1.4 to 3.4 fC (doc/notes/pump-q0-matching.md, open). As -Q0 / slope (an
  estimate) the PFD and pump's zero moves from -5.9 to -11.1 ps at tt, -2.4 to -6.4 ps at ss and
  -0.8 to -10.6 ps at ff. With the sources' and sinks' currents metered apart (scratch copy of the
  cell, tt, the same deck) the UP charge a cycle rose from 4.91 to 6.54 fC and the DN charge from
  4.33 to 4.40 fC: the long sources' switched node carries the extra tail.
- A variant with 0.5 fF x units x nu on the sinks' source nodes (not committed) brings Q0 to +2.005
  / +0.260 / +2.300 fC at tt / ss / ff but raises the slope to 398.7 / 427.5 / 427.5 uA.

## Other checks

- Step of vr (scratch transient, the pump idle, kp = 10, vr 0.45 V stepped by 10 mV with 20 ps
  edges, trap, chgtol 1e-17, largest step 20 ps, every run to its end): r - vr overshoots by 0.20
  mV at tt, 0.03 mV at ss and 0.35 mV at ff, crosses its final value once and is within 0.1 mV of
  it after 4.4, 5.4 and 2.9 ns; at ss with vr 0.515 V it is monotonic and within 0.1 mV after
  15.7 ns; at ff with vr 0.40 V 0.36 mV and 2.8 ns. Before: tt monotonic, 2.3 ns.
- Capacitance on vr (AC at 1 GHz, vr 0.45 V, kp = 10), idle and with both switches on: before
  2.3 and 14.1 fF (tt), 4.7 and 9.3 fF (ss), 2.3 and 18.9 fF (ff); after 14.5 and 25.3 fF (tt),
  29.7 and 33.3 fF (ss), 15.2 and 23.4 fF (ff). The ring puts 200 fF (Cvr) and its devices on vr.
- Noise into vr (bench/noise_vr.sp run by hand at ss, vr 0.4533 V, code 389, kp = 01, the
  corner's header): the pump's excess with both switches on over both off 28.2 to 8.8 pA/sqrt(Hz)
  at 1 MHz and 9.8 to 7.6 at 1 GHz; the pump's devices with the switches off 0.53 to 0.56 at 1 MHz
  and 0.62 to 1.55 at 1 GHz, against a total of 69.8 and 18.6 pA/sqrt(Hz). The budget's pump term
  (0.023 ps in doc/runs/jitter.md) was not rerun; model/idl_budget.py was not run.

## Not run

The loop bench and the model bench with the new cell (the fit's figures above are what they would
take), the PFD and pump bench (bench/pfd_pump.py), the spur at the worst seed, the jitter budget,
temperatures other than each corner's own, and the doubled wire load.
