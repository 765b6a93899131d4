# Offset bench runs (bench `offset`, bench/offset.py with bench/offset.sp)

The 3-sigma zero of the delta-sigma TDC with its comparator under threshold mismatch, and beside
it the zero of the PFD with the proportional pump under the same draws ("InuDriftLock: design
review of the plan", R2, R3 and R9; the design review of the second loop, M4). All figures are from
the schematic (transistors: analog/idl_tdc.sp with its leaves, idl_pfd, idl_pump and idl_bias as
they stand at the commit named), 30 fixed seeds plus the nominal circuit, ngspice 45, one thread,
one ngspice process at a time.

## Method (from 93087a2)

- Mismatch: as in the forced-bit bench below, now also on idl_pfd and idl_pump (nu = 4, kp = 10):
  325 devices. The draws run over the bias, the TDC, the PFD and the pump in that order, so each
  seed's draws for the bias and the TDC are those of the forced-bit bench (the comparator's
  devices keep their standard-normal draws when they are resized).
- Two decks, each with the bias block under the same draws: the TDC as in idl_pll (section tdc
  of bench/offset.sp) and the PFD with the pump into a source held at vr's level, 0.6 VDD (section
  pfd). In one deck the PFD and the pump doubled the time a cycle (a hand run of 5 cases, tt,
  135 s of CPU).
- The TDC's own bit closes its loop in every cycle: no forced bit. The operating point starts the
  comparator and the select latch at bit 0 and vint at vcm; cycle 0 runs at e = -30 ps (-20 ps at
  dcc83d8), a short UP pulse that lifts vint by a fraction of a step. The windows of cycles 1 and 2
  are measured and must hold one bit 0 and one bit 1 (the limit cycle about the comparator's
  threshold); a seed whose threshold is more than about a step from the start has not reached it
  and runs again to cycle 4 in a second process (printed as `longer`). vint then sits where the
  loop holds it, so the integrator's leak to vcm and its sources' drain voltages at that level are
  in each seed's zero.
- e alternates by +-5 ps about each case's centre (odd cycles +5, even cycles -5). The TDC's slope
  uses the pulse extension (the part by which the pulses are longer than the edge differences in
  both states), read from the nominal cases at centres -5 and +5 ps, since each pair of windows
  also differs by 10 ps of e.
- The pump's pulse charge in a cycle is its current into the held source from 0.3 ns before to
  0.8 ns after the reference edge, less its idle current read 1.2 to 3.7 ns after it (at ss, 105 C,
  the idle current is about 220 nA). The PFD and pump's zero is where the line through two cycles'
  charges crosses 0. The PFD deck measures cycles 0 and 1 and has no breakpoints (at dcc83d8 it
  measured cycles 1 and 2 with the TDC's breakpoints); the nominal circuit's cycles 2 and 3 give
  the same zero within pfd_repeat_ps.
- offset_3sigma_ps is the TDC's zero alone: in lock the integral path holds e where the TDC's
  density is 1/2, and the PFD and pump's net charge there (Ip x Delta a cycle) is a DC current into
  vr that the DAC's code takes back, and the spur. The bench prints that current at each seed's TDC
  zero (pump_current_held_max_ua) and Delta's 3 sigma (delta_3sigma_ps, |mean| + 3 sigma of TDC
  zero less PFD zero, seed by seed), the spur's budget line ("InuDriftLock: architecture and
  budgets", section Budgets: Delta at most 6 ps).

## The comparator in the loop, before and after its sizing

Command for each run (the run folder under build/ is not committed):

    signoff sim signoff/inudriftlock.toml offset --corner CORNER --out build/RUN

- before: the bench at dcc83d8 with the comparator of fee85a5 (pair 4 fins at l = 20n),
  2026-12-21, tt 19:24 to 19:31 UTC, ss 19:33 to 19:44, ff 19:35 to 19:45 (ss and ff from an
  export of dcc83d8, two processes at once);
- after: the bench at 93087a2 with the comparator of f025228 (pair 8 fins at l = 40n,
  cross-coupled pairs 4 fins, precharge 2 fins; analog/ differs from 93087a2 later in comments
  only), 2026-12-21, tt and ss 19:45 to 19:53 UTC, ff 19:53 to 20:01.

The forced-bit figures are, at tt, this machine's run of fee85a5's bench (5.191 ps, 303 s of CPU,
2026-12-21 19:06 to 19:11 UTC) and, at ss and ff, attempt 1's runs below. All schematic. The goal
static_phase_error_ps adds the loop's systematic static error (0.54 ps at ss in the CI run of
0916835): about 9.7 ps before and 9.3 ps after at ss (arithmetic, not a signoff run).

| corner | figure | forced bit (fee85a5) | before | after |
|---|---|---:|---:|---:|
| tt (0.70 V, 25 C) | offset_3sigma_ps | 5.19 | 5.650 | **5.492** (met) |
| | mean / sigma / nominal (ps) | -0.17 / 1.67 / +0.10 | +0.12 / 1.84 / +0.61 | +0.11 / 1.80 / +0.32 |
| | pfd_zero_3sigma_ps (mean / sigma / nominal) | | 10.63 (-1.25 / 3.13 / -1.38) | 10.70 (-1.28 / 3.14 / -1.41) |
| | delta_3sigma_ps (mean / sigma) | | 12.97 (+1.37 / 3.87) | **12.71** (+1.39 / 3.78) |
| | vint's hold level: nominal / sigma (mV) | | -0.5 / 17.9 | -8.6 / 10.6 |
| | pump_current_held_max_ua | | 1.62 | 1.54 |
| | longer / retries / cpu_seconds | 0 / 0 / 303 | 12 / 0 / 450 | 1 / 0 / **406** |
| ss (0.665 V, 105 C) | offset_3sigma_ps | 8.17 | 9.150 | **8.748** (met) |
| | mean / sigma / nominal (ps) | +0.19 / 2.66 / +0.53 | +0.47 / 2.89 / +1.23 | +0.57 / 2.73 / +1.10 |
| | pfd_zero_3sigma_ps (mean / sigma / nominal) | | 12.81 (-2.22 / 3.53 / -2.46) | 12.86 (-2.24 / 3.54 / -2.50) |
| | delta_3sigma_ps (mean / sigma) | | 17.18 (+2.69 / 4.83) | **17.12** (+2.82 / 4.77) |
| | vint's hold level: nominal / sigma (mV) | | +1.3 / 15.1 | -3.4 / 9.3 |
| | pump_current_held_max_ua | | 2.24 | 2.19 |
| | longer / retries / cpu_seconds | 0 / 0 / 276 | 13 / 0 / 577 | 5 / 0 / **453** |
| ff (0.735 V, 0 C) | offset_3sigma_ps | 3.95 | 4.274 | **3.881** (met) |
| | mean / sigma / nominal (ps) | -0.44 / 1.17 / -0.30 | -0.04 / 1.41 / +0.11 | -0.05 / 1.28 / -0.02 |
| | pfd_zero_3sigma_ps (mean / sigma / nominal) | | 8.98 (-0.65 / 2.78 / -0.75) | 8.97 (-0.66 / 2.77 / -0.75) |
| | delta_3sigma_ps (mean / sigma) | | 10.43 (+0.60 / 3.28) | **10.13** (+0.61 / 3.18) |
| | vint's hold level: nominal / sigma (mV) | | -2.2 / 14.5 | -8.6 / 10.5 |
| | pump_current_held_max_ua | | 1.22 | 1.18 |
| | longer / retries / cpu_seconds | 0 / 0 / 307 | 9 / 0 / 560 | 1 / 0 / **468** |

The comparator of fee85a5 on the bench at 93087a2 (an export of 93087a2 with
analog/idl_strongarm.sp of dcc83d8), ss, 2026-12-21 19:53 to 20:04 UTC, schematic:
offset_3sigma_ps 9.345 (mean +0.51, sigma 2.94, nominal +0.98 ps), pfd_zero_3sigma_ps 12.86,
delta_3sigma_ps 17.55, vint's hold level sigma 18.4 mV, longer 12, retries 0, 562 s of CPU. tt and
ff were not run in this form.

Other figures after: tau 37.40 / 48.88 / 30.50 ps, slope_ratio 1.149 / 1.083 / 1.165, pulse
extension 4.80 / 3.61 / 4.19 ps, repeat_max 0.069 / 0.082 / 0.029 ps, pfd_repeat 0.028 / 0.002 /
0.025 ps, the pump's nominal slope 0.421 / 0.424 / 0.451 fC/ps at tt / ss / ff.

Per seed after (ps, seeds 1 to 30), TDC zero:
- tt: -1.47, -0.78, -1.19, 2.13, 1.41, 0.93, -1.24, 2.44, -1.84, -1.32, -5.15, 0.37, -0.84, -0.73,
  2.21, -1.87, 0.51, 1.82, -1.78, 2.97, -0.18, 2.62, 0.80, -1.97, 1.77, 0.75, 0.56, 0.16, 1.20, 0.93.
- ss: -1.50, -0.52, -0.97, 3.03, 3.04, 2.23, -1.67, 4.24, -2.07, -1.72, -7.19, 0.36, -0.09, -1.22,
  3.83, -3.35, 0.55, 3.09, -2.22, 4.96, 0.45, 4.17, 1.55, -2.60, 3.36, 1.99, 1.17, 0.21, 2.09, 2.01.
- ff: -1.11, -0.47, -1.03, 1.10, 0.74, -0.21, -0.70, 1.76, -1.34, -1.05, -3.90, 0.01, -0.92, -0.80,
  1.37, -1.51, -0.17, 1.04, -0.75, 2.16, -0.34, 2.13, 0.43, -1.40, 0.95, 0.68, 0.09, 0.34, 1.00, 0.38.

PFD and pump's zero:
- tt: -4.14, -2.52, -4.24, 4.53, -2.70, -0.50, -0.15, -1.29, -0.66, -0.38, -2.29, -3.33, -2.41,
  -3.89, -4.21, 3.57, 2.78, -7.97, -1.28, 3.42, -0.84, -6.39, 1.39, 3.44, -4.72, -2.77, 0.01, 3.10,
  -4.07, 0.08.
- ss: -5.48, -3.53, -5.23, 3.53, -3.74, -2.59, -0.69, -1.62, -2.11, -1.05, -3.39, -5.77, -3.70,
  -5.28, -5.98, 3.55, 2.36, -9.47, -2.51, 3.38, -2.11, -7.98, 1.28, 3.11, -5.77, -3.48, -0.49, 2.30,
  -4.94, 0.17.
- ff: -3.38, -1.81, -3.56, 4.50, -1.92, 0.45, 0.24, -0.76, -0.01, 0.03, -1.68, -1.79, -1.79, -2.99,
  -3.14, 3.42, 2.95, -6.49, -0.57, 3.23, -0.22, -5.02, 1.66, 3.48, -3.65, -2.22, 0.41, 3.50, -3.32,
  0.68.

Reading:
- With the comparator of fee85a5 in the loop the 3-sigma zero rose by 0.3 to 1.0 ps over the
  forced-bit bench (9.15 ps at ss, where the goal static_phase_error_ps comes to about 9.7 ps with
  the loop's systematic 0.54 ps). Seed by seed at tt, the change follows vint's hold level (the
  comparator's offset) with r = 0.94: about 0.04 ps a mV on average, +2.5 ps at +36 mV and -1.1 ps
  at -41 mV (doc/notes/offset-comparator.md).
- The sized comparator narrows the hold level's spread (sigma 18 to 11 mV at tt, 15 to 9 mV at ss)
  and brings the 3-sigma zero to within 0.3 to 0.6 ps of the forced-bit figure at tt and ss and
  under it at ff. The start pulse also changed between the two columns (e = -20 to -30 ps), which
  moves where each seed's limit cycle sits within its step: on the same bench (93087a2) with the
  comparator of fee85a5, ss read 9.345 ps (below), so the sizing itself gains 0.6 ps there. On
  that bench its larger kick moves the nominal zero by +0.12 ps at ss (0.98 to 1.10 ps) and the
  nominal hold level not at all (-3.4 mV both); the loop's systematic static error was not rerun
  with it.
- The PFD and pump's zero spreads three times as much as the TDC's, so Delta misses its budget
  line (6 ps) at every corner: 12.7 / 17.1 / 10.1 ps (doc/notes/offset-pfd-delta.md). The
  comparator does not move it. At each seed's TDC zero the pump delivers at most 1.2 to 2.2 uA of
  DC current into vr, under ten of the DAC's steps: the integral path takes it back, so it moves
  the code, not the lock point.
- Cost: the TDC deck took 305 to 362 s of CPU after, against 228 to 329 s before for the same
  cases: this machine's load moves CPU time by a fifth (the forced-bit bench took 303 s here and
  251 s in the CI run of 0916835). A seed whose loop has not reached its limit cycle by cycle 2
  (longer) costs about 15 s more; the sized comparator leaves 1 to 5 of them, against 9 to 13.
  The bench's cost, 406 / 453 / 468 s, is at the limit of about 450 s on this machine.

## Method of the forced-bit bench (99dfa09 to fee85a5)

- Mismatch: every BSIM-CMG device of idl_tdc_delay, the six idl_mux2, idl_tdc_gate, idl_tdc_cp,
  idl_strongarm and idl_bias (230 devices) gets `delvtrand` drawn by the bench from a normal law,
  sigma = 27 mV / sqrt(nfin x L / 20 nm) ("InuDriftLock: architecture and budgets", section
  Budgets), seed k from numpy's default_rng(20261220 + k), one draw per device instance, set by
  `alter` on the flattened instance names. The bench's drivers (inverters, the iref mirror) get
  none. The list with each sigma is written to offset_devices.csv in the run folder.
- Circuit: ref and div at 250 MHz through 200 ohm and two inverters of the kit INVx2's devices
  each (plain transistors, without the cell's extracted network), div high 2.0 ns (8 ring cycles
  at 4 GHz, so it falls with ref); the bias block from a 10 uA bench mirror, its I0 into vr held
  at 0.6 VDD; an inverter of INVx2's devices on each clock for the PFD's clock inputs; the TDC's
  bit into 1 fF. The bit is forced through the TDC's own select latch (a copy of
  analog/idl_tdc.sp whose latch takes a bench pin, switching 1.5 ns after each reference edge
  while ref and div are high; nothing else differs).
- Each case: the settling cycle (bit 1), then windows of one period from 0.8 ns after one
  reference edge to 0.8 ns after the next; each window holds one pulse, the comparator's two kicks
  and one period of vint's leak. The seeds and nom_m, nom_p measure two windows (bit 0, bit 1),
  nom_0 four (0, 1, 0, 1). vint starts at the case's own vcm (the operating point, through
  idl_tdc_cp's 10 Mohm), where the comparator holds it in the loop (the comparator's own offset,
  which moves that level, is not included).
- offset = e - ((Q1 + Q0)/2) / slope, e measured at the TDC's pins. The slope is from Q0 - Q1 over
  2 tau (tau from the edges c1a, c2a at the gate's inputs in the same run), divided by the nominal
  circuit's ratio of that to the slope measured directly from cases at e = -5, 0 and +5 ps
  (slope_ratio; doc/notes/offset-slope.md).
- offset_3sigma_ps = |mean| + 3 x sigma over the 30 seeds, sigma the sample standard deviation
  about the mean. The mean holds the systematic zero (offset_nominal_ps), which the loop bench's
  static error also holds, so the goal static_error + offset_3sigma counts it twice.
- repeat_max_ps: nom_0's two windows of each bit, the larger difference, as e (the seeds' own
  repeatability is no longer measured: doc/notes/offset-bench-cost.md).
- Numerics: trap, chgtol = 1e-17, largest step 50 ps, with breakpoints every 20 ps from 100 to
  400 ps after each reference edge (the gate's reset and the comparator); `.ic` on the latches'
  rest state and `.nodeset` from a first nominal operating point
  (doc/notes/offset-operating-point.md). A case that stops short runs again at 10 ps, then 5 ps
  (`retries`); every case's last time point is checked against its stop time, and the bench fails
  on any ngspice error, a failed `alter`, a missing edge or a select latch not in the forced state.
- The log (command.log) also lists, for the 8 devices whose draws correlate most with the seeds'
  offsets, a straight-line slope in ps per sigma: a diagnosis, not a figure (with 30 seeds and 230
  devices, |r| near 0.5 arises by chance).

Command for each run (the run folder under build/ is not committed):

    signoff sim signoff/inudriftlock.toml offset --corner CORNER --out build/h-offset-...

## Cost: the bench at 99dfa09 against the CI run (design review of the first loop, L7)

The bench's changes (doc/notes/offset-bench-cost.md) on the design it was written for:
`signoff sim signoff/inudriftlock.toml offset --corner tt --out build/h-offset-tt` at 99dfa09
(analog/ as at 790d4ea), 2026-12-21 05:21 to 05:29 UTC, tt (0.70 V, 25 C), schematic:

| run | offset_3sigma_ps | mean | sigma | nominal | slope_ratio | tau | repeat_max | retries | cpu_seconds |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CI run of 8ac3925 (the previous bench) | 21.212 | -1.192 | 6.673 | +0.220 | 1.1430 | 36.91 ps | 0.764 | 0 | 805 |
| this bench, 99dfa09 | **21.074** | -1.190 | 6.628 | +0.193 | 1.1227 | 37.06 ps | 0.068 (nom_0 only) | 0 | **322** |

Per seed (ps), this bench: -16.22, -10.47, -1.60, 0.81, -4.14, 13.46, -7.91, 4.56, -5.69,
-8.06, 7.00, 9.85, -4.95, 2.84, -0.61, 0.85, 0.60, 5.88, 1.19, 0.15, -6.73, 0.74, -10.44,
-7.40, 5.27, 0.21, -0.16, -9.59, 3.95, 0.93 (seeds 1 to 30). Against the CI run's per-seed
offsets: largest difference 0.34 ps (seed 4), rms 0.15 ps, mean difference +0.002 ps,
correlation 0.9998. The CI run's own repeat figure (the two bit-0 cycles of a case) reached
0.76 ps, so the two benches agree within the old bench's repeatability. The figure rests on the
same 30 seeds and checks; the repeat figure is now nom_0's alone.

## Attempt 1 at offset_3sigma: the DN sink's gate on vcm (c12a185)

Change (analog/idl_tdc_cp.sp, analog/idl_tdc.sp): vcm's 2 x 10 kohm divider removed, the DN sink's
gate moved from vbn to vcm and the sink made 4 fins at l=40n (it was 3 fins at l=20n on vbn), so
the sink is a diode fed by the UP source's idle current through its vcm switch: with nothing else
returning DC current into vcm, the two idle currents are equal by Kirchhoff's law, mismatch
included (doc/notes/offset-tdc-mismatch.md). The sink's size sets vcm's level only (operating
points by hand: vcm - VDD/2 = -3 / +19 / -32 mV at tt / ss / ff).

Runs: `signoff sim signoff/inudriftlock.toml offset --corner CORNER --out build/h-offset-a1-CORNER`
at c12a185, 2026-12-21, tt 05:22 to 05:29 UTC, ss and ff 05:30 to 05:36 UTC (two processes at
once), schematic:

| corner | offset_3sigma_ps | mean | sigma | nominal | slope_ratio | tau | repeat_max | vcm nominal / sigma | retries | cpu_seconds |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt (0.70 V, 25 C) | **5.188** (met) | -0.171 | 1.672 | +0.111 | 1.1186 | 37.05 ps | 0.055 | 347 / 24.6 mV | 0 | 326 |
| ss (0.665 V, 105 C) | **8.166** (met) | +0.193 | 2.658 | +0.532 | 1.0704 | 48.52 ps | 0.045 | 352 / 19.8 mV | 0 | 276 |
| ff (0.735 V, 0 C) | **3.950** (met) | -0.438 | 1.171 | -0.304 | 1.1426 | 30.29 ps | 0.015 | 336 / 26.5 mV | 0 | 307 |

Per seed (ps, seeds 1 to 30):
- tt: -1.84, -1.09, -1.23, 1.80, 1.05, 0.75, -1.64, 1.70, -2.00, -1.40, -5.29, 0.14, -0.91,
  -1.02, 1.92, -2.00, -0.15, 1.42, -1.06, 2.51, -0.29, 1.95, 0.64, -2.11, 1.39, 0.39, 0.27,
  -0.61, 0.74, 0.82.
- ss: -2.37, -1.27, -1.36, 3.70, 1.94, 1.86, -2.44, 3.15, -2.87, -2.11, -7.58, 0.95, -0.66,
  -0.59, 3.19, -2.67, 0.08, 2.71, -1.46, 4.49, 0.10, 3.65, 0.91, -3.22, 2.89, 1.69, 0.51, -0.63,
  1.60, 1.59.
- ff: -1.89, -1.32, -1.22, 0.76, 0.48, 0.34, -1.47, 0.83, -1.57, -1.23, -4.04, -0.26, -1.20,
  -1.06, 1.03, -1.62, -0.33, 0.66, -0.87, 1.28, -0.49, 1.23, 0.19, -1.60, 0.71, -0.13, -0.14,
  -0.66, 0.20, 0.22.

Reading: the seeds' sigma fell from 6.6 ps (the CI run, tt) to 1.7 ps, and vcm's level no longer
carries the offset. Which devices carried it before: over the CI run's 30 seeds, a fit of each
seed's offset on the draws of the pump's and the bias's mirror devices (in sigmas; arithmetic on
the runs' records, not a simulation) gave +3.5 ps a sigma for the DN sink, -2.4 for the UP source,
-2.0 for the bias's consumer leg Nnmc, +1.7 for its PMOS diode Npc and -0.9 for the NMOS diode
Nnd at tt (similar at ss and ff), together 77 to 92% of the variance. After the change no device
stands out: the bench's own list (largest |r| 0.55, what 30 seeds give by chance among 230
devices) mixes the gate, the muxes and the pump's switches and drivers. Seed 11 is the largest at
every corner (-5.3 / -7.6 / -4.0 ps): its UP pulse charge exceeds its DN charge by 26 to 33% with
the idle currents equal, so what is left is the pulses' own widths and the currents under pulse
conditions (the switches' and drivers' mismatch, the gate's), which grow with tau (ss).

Repeat at the branch's last design commit (analog/ differs from c12a185 in comments only):
`signoff sim signoff/inudriftlock.toml offset --corner tt|ss --out build/h-offset-head-tt|ss` at
b43a418, 2026-12-21 06:08 to 06:15 UTC, two processes at once: tt 5.188 ps, ss 8.166 ps, the same
figures to the last digit, no retries, cpu_seconds 293 (tt) and 286 (ss).

### The TDC's transfer and vbp after attempt 1 (tt, c12a185)

Bench `tdc` (the real divider at N = 16 and 24, the PFD beside the TDC):
`signoff sim signoff/inudriftlock.toml tdc --corner tt -j 1 --out build/h-tdc-tt` at c12a185,
2026-12-21 05:45 to 06:05 UTC, schematic, against its record of the pump before (doc/runs/tdc.md,
second round):

| figure | before (doc/runs/tdc.md) | c12a185 | change |
|---|---:|---:|---:|
| tau_ps | 38.24 | 38.25 | +0.03% |
| gain_per_ps | 0.01226 | 0.01214 | -1.0% |
| gain_err_pct (against 1/(2 tau)) | -6.0 | -7.3 | |
| zero_ps (TDC less PFD) | -0.35 | -0.50 | -0.15 ps |
| tdc_zero16_ps / tdc_zero24_ps | +0.12 / +0.04 | +0.10 / -0.09 | |
| vcm_op_v / vint_op_v (VDD/2 = 0.35) | 0.3456 / 0.3446 | 0.3441 / 0.3431 | |
| dn_sat_margin_v | 0.1552 | 0.1418 | |
| vint_dev_mv | 33.9 | 32.4 | |
| sat_ok | 1 | 1 | |
| cpu_seconds | 1124 | 1201 | |

At ss and ff the operating point is the offset bench's nominal vcm: 352 mV (VDD/2 332.5 mV) and
336 mV (367.5 mV); the DN sink's margin over Vdsat there (operating points by hand, the bias from
its bench mirror): 0.086 V at ss and 0.164 V at ff, against 0.085 and 0.205 V before. The bench
`tdc` was not run at ss or ff.

Bench `tune` with its check of vbp (design review of the first loop, L2):
`signoff sim signoff/inudriftlock.toml tune --corner tt -j 1 --out build/h-tune-tt` at c12a185,
2026-12-21 05:45 to 06:05 UTC: the TDC moves I0 and the DAC by 0.000 codes at 0 and 105 C;
vbp_shift_codes (every consumer, the largest) 0.006 at 0 C and 0.208 at 105 C (the README's
0.005 / 0.208); fmin 2.548 / 2.805 GHz, fmax 8.036 / 8.502 GHz, overlap 39.10 / 39.25%, source
margin 0.114 / 0.086 V at 0 / 105 C; cpu_seconds 539 and 466.

### Trials after attempt 1 (by hand, ss, seeds 1 to 12; never sign-off figures)

The bench's functions with SEEDS = 12 at ss, in a work folder (the cells of the CI run's ss folder
with idl_tdc_cp replaced, analog/idl_tdc.sp at c12a185), 2026-12-21 05:38 to 05:44 UTC:

| trial | sigma | mean | seed 11 | nominal | cpu_seconds |
|---|---:|---:|---:|---:|---:|
| attempt 1 as committed (seeds 1 to 12 of its ss run) | 3.18 ps | -0.70 | -7.58 | +0.53 | |
| pump switches 4 fins (and the dummy) | 2.91 ps | -0.96 | -7.55 | +0.19 | 135 |
| switches and their drivers 4 fins | 2.78 ps | -1.01 | -7.41 | +0.18 | 141 |
| study cp_only (mismatch in idl_tdc_cp and idl_bias only) | 1.25 ps | +0.37 | -0.86 | +0.53 | |
| study no_cp (mismatch everywhere else: gate, muxes, delay, comparator) | 2.46 ps | -0.54 | -6.29 | +0.53 | |

Reading: at ss about 80% of the variance left is the timing path's (the gate and the muxes; seed
11 is theirs), and the pump's own switches and drivers, doubled, take off about 13% of the sigma
while moving the zero by 0.35 ps and loading the gate's pulse outputs twice as much. Not
committed: the row is met, and the rest is in cells this change does not own (idl_tdc_gate,
idl_mux2).

## The previous bench and the first designs (history)

The runs below used the bench before 99dfa09 (four reference cycles a case, div high 1.6 ns, kit
inverters as drivers, a 10 ps largest step) and the pump of their time: the first table is the
design with vcm on 2 x 100 kohm; the CI runs of d53faf9 and 8ac3925 (2 x 10 kohm, UP 5 PMOS fins
on vbp, DN 3 NMOS fins on vbn) read 21.2 / 18.5 / 21.7 ps at tt / ss / ff, 805 / 760 / 864 s of
CPU (doc/runs/ci.md). Its studies vcm_held and servo replaced parts of the vcm divider, which
the design no longer has, and were removed from the bench.

### Method of the previous bench

- Mismatch: every BSIM-CMG device of idl_tdc_delay, the six idl_mux2, idl_tdc_gate, idl_tdc_cp,
  idl_strongarm and idl_bias (230 devices) gets `delvtrand` drawn by the bench from a normal law,
  sigma = 27 mV / sqrt(nfin x L / 20 nm) ("InuDriftLock: architecture and budgets", section
  Budgets), seed k from numpy's default_rng(20261220 + k), one draw per device instance, set by
  `alter @n.xtdc.xma.nnda[delvtrand] = ...` on the flattened instance names (a check with `show`
  and `print @...[delvtrand]` confirmed that the OSDI BSIM-CMG instance takes it, that `alter`
  keeps nfin and l, and that `reset` drops it, so the bench alters again after each `reset`). The
  bench's drivers (kit inverters, the iref mirror) get none. The list with each sigma is written
  to offset_devices.csv in the run folder.
- Circuit: ref and div at 250 MHz through 200 ohm and two kit INVx2 each (the loop bench's
  driver), div high 1.6 ns (the divider's 8 ring cycles at 5 GHz); the bias block from a 10 uA bench
  mirror, its I0 into vr held at 0.6 VDD; a kit INVx2 on each clock for the PFD's clock inputs; the
  TDC's bit into 1 fF (the logic's flop). The bit is forced through the TDC's own select latch: the
  bench writes a copy of analog/idl_tdc.sp whose latch takes a bench pin (1 kohm, 20 ps edges,
  switching at mid-cycle) instead of the comparator's output; nothing else differs.
- Each case: 4 reference cycles, the bit forced to 1 (settling), 0, 1, 0; the integrator's charge
  per cycle is the change of vint between samples 0.3 ns before each ref edge (shown as fC with the
  nominal Cint of 30 fF; the offset is a ratio, Cint cancels). vint starts at the case's own vcm
  (found by an operating point with the case's mismatch), where the comparator holds it in the loop
  (the comparator's own offset, which moves that level by some tens of mV, is not included).
- offset = e - ((Q1 + Q0)/2) / slope, e measured at the TDC's pins (within 0.03 ps of 0). The
  slope is from Q0 - Q1 over 2 tau (tau from the edges c1a, c2a at the gate's inputs in the same
  run), divided by the nominal circuit's ratio of that to the slope measured directly from cases at
  e = -5, 0 and +5 ps (slope_ratio; doc/notes/offset-slope.md).
- offset_3sigma_ps = |mean| + 3 x sigma over the 30 seeds, sigma the sample standard deviation
  about the mean. The mean holds the systematic zero (the nominal circuit's offset_nominal_ps),
  which the loop bench's static error also holds, so the goal static_error + offset_3sigma counts
  it twice: conservative, as the row asks.
- Numerics: trap, chgtol = 1e-17, largest step 10 ps; `.ic` on the latches' rest state and
  `.nodeset` from a first nominal operating point (doc/notes/offset-operating-point.md). Every
  case's last time point is checked against its stop time, and the bench fails on any ngspice
  error, a failed `alter`, a missing edge or a select latch not in the forced state.

### Runs of the first design

Command for each corner (the run folder under build/ is not committed):

    signoff sim signoff/inudriftlock.toml offset --corner CORNER --out build/offset-CORNER

| corner | offset_3sigma_ps | mean | sigma | nominal | vcm nominal / sigma over seeds | tau | slope_ratio | repeat_max | cpu_seconds |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt (0.70 V, 25 C), 2026-12-20 23:33 to 23:46 UTC | **13.746** (row: 10, missed) | +3.550 | 3.399 | +4.081 | 151 mV / 90.5 mV | 42.18 ps | 1.1885 | 0.386 ps | 750 |
| ss (0.665 V, 105 C), 2026-12-20 23:46 to 2026-12-21 00:00 UTC | **14.907** (missed) | +4.204 | 3.568 | +4.408 | 160 mV / 51.5 mV | 56.52 ps | 1.1650 | 0.409 ps | 760 |
| ff (0.735 V, 0 C), 2026-12-21 00:14 to 00:29 UTC | **13.585** (missed) | +2.976 | 3.536 | +3.890 | 168 mV / 117.2 mV | 34.06 ps | 1.1636 | 0.178 ps | 864 (2 retries) |

The tt and ss runs were made before the bench retried a case that stops short (the retry was added
for ff, below); no case stopped short in them, so the retry would not have changed a figure.

Per seed at tt (ps): -1.58, 9.36, 5.00, 5.33, 2.84, 12.27, -2.20, 4.97, -1.34, -0.32, 1.89, 4.92,
8.52, 4.89, 3.58, 1.64, 2.50, 7.34, 2.56, 2.00, 2.48, 5.65, 1.56, -0.36, 8.71, 3.13, 4.05, 0.08,
4.38, 2.64 (seeds 1 to 30).

Per seed at ss (ps): 0.66, 9.44, 3.68, 8.48, 4.15, 11.63, -0.47, 7.51, -1.85, -1.08, -0.55, 5.58,
7.06, 4.49, 5.24, 0.99, 2.60, 8.07, 2.82, 5.79, 3.06, 7.21, 2.66, -1.67, 9.92, 5.93, 4.68, 1.55,
5.29, 3.26.

Per seed at ff (ps): -2.89, 7.82, 5.91, 2.94, 2.28, 12.23, -3.13, 3.81, -1.31, -0.74, 3.44, 4.79,
8.47, 5.20, 2.36, 2.18, 2.50, 6.90, 2.67, -0.56, 1.63, 4.92, 0.33, -0.20, 8.04, 1.05, 3.55, -1.22,
4.14, 2.17. Seeds 13 and 30 stopped short at the 10 ps step and were run again at 5 ps.

The mean over the seeds sits near the nominal circuit's offset at both corners: the systematic
zero (+4.1 ps at tt, +4.4 ps at ss) is most of |mean|. tau at the gate is 56.5 ps at ss (the
plan's 40 ps +-25% allows 50; open as tdc-tau-corners), and a longer tau scales the UP/DN
mismatch's share of the offset with it.

Reading of the runs: the offset follows each seed's vcm (correlation -0.61 over the 30 seeds at
tt, -0.34 at ss, -0.75 at ff; about -0.023 ps a mV at each corner by a straight-line fit, computed
from the runs' logs, not a simulation). vcm is the return of the TDC pump's idle currents through
the 2 x 100 kohm divider (review L6), so each seed's mismatch of its UP source, DN sink and the bias
diodes moves it (from 75 to 467 mV over the three corners). The line's extrapolation to VDD/2 is
not what holding vcm there gives: the study vcm_held below reads 31 ps, because the self-biased vcm
is itself what partly balances UP against DN. The study servo (equal currents by a loop on vcm)
reads 6.2 ps (doc/notes/offset-tdc-mismatch.md).

### Failed and earlier runs

- First ff run (2026-12-21, 00:00 UTC, the same command): stopped by the bench, two seeds' transients
  ended at 5.8 and 9.5 ns with "timestep too small" (trouble node refr, the reference driver's
  input) at the 10 ps largest step. The bench now runs such a case again at 5 ps, then 2 ps, logs
  it and prints the count as `retries`; the rerun above needed 5 ps for both.
- First tt run (2026-12-20, 23:18 UTC, the same command): stopped by the bench, seed 28's
  transient ended at 30 ps with "timestep too small" (the comparator's inner latch fought the
  forced bit at the operating point). Fixed by a consistent rest state
  (doc/notes/offset-operating-point.md); no figure from it is used.
- Development runs by hand (the bench's functions with SEEDS = 1, in a work folder): a largest step
  of 20 ps stopped one case at 7.7 ns ("timestep too small"), so the bench keeps 10 ps; the slope
  from Q0 - Q1 over 2 tau alone read the nominal offset 16% low (doc/notes/offset-slope.md).
- Check of the step (2026-12-21, 00:43 to 00:48 UTC, tt, by hand: the bench's main() with SEEDS = 1
  and TMAX = 2 ps, under the same header and cells as the tt run): nominal offset +4.070 ps
  (10 ps: +4.081), seed 1 -1.524 ps (10 ps: -1.579), slope_ratio 1.1897 (1.1885), repeat_max
  0.08 ps; 260 s of CPU for the four cases (doc/notes/offset-time-step.md).
- The warm-up cycle: in the tt run the first cycle after the operating point (bit 1) differed from
  the later bit-1 cycle by up to 1.2 mV of vint (seed 8; about 1.5 ps as offset), while the two
  later bit-0 cycles agree within 0.39 ps (repeat_max), so the first cycle is not measured.

### Studies (by hand, tt; never sign-off figures)

Each study is the bench with one change, chosen by the environment variable OFFSET_STUDY; it
prints its figures under study_ names, so no row reads them (sign-off reports the row as not
measured). Same seeds and draws as the bench.

    OFFSET_STUDY=vcm_held signoff sim signoff/inudriftlock.toml offset --corner tt --out build/offset-study-vcm-tt

- vcm_held (2026-12-21, 00:29 to 00:43 UTC, 796 s of CPU): vcm's 2 x 100 kohm divider replaced by an
  ideal source at VDD/2 (what a vcm reference alone, review L6's first fix, would give).
  **study_vcm_held_offset_3sigma_ps = 31.13**: mean +9.80 ps, sigma 7.11 ps, nominal +10.69 ps
  (Q1 -0.834 fC against Q0 +0.522 fC: the DN sink 60% stronger than the UP source), slope_ratio
  1.1023, repeat_max 0.28 ps. Per seed (ps): -1.22, 13.66, 16.72, 7.04, 10.35, 25.18, -2.89, 14.06,
  1.17, 1.87, 21.17, 16.22, 14.60, 13.17, 6.82, 13.67, 8.75, 19.02, 12.91, 0.82, 4.92, 11.62, 2.99,
  4.04, 16.43, 3.96, 12.61, 0.57, 15.69, 7.97.
  Reading: held at VDD/2 the offset is worse, not better. The divider-fed vcm settles where the
  idle currents nearly balance (the DN sink, biased at about 5 uA a fin against the UP source's
  3 uA, pulls vcm down until it loses enough current; the divider then supplies the rest, about
  4 uA at 151 mV), so the self-biased vcm partly equalises the UP and DN currents that also make the
  pulses' charge (nominal DN excess 18% instead of 60%), seed by seed. A vcm reference alone removes
  that and shows the bias densities' difference and each seed's source mismatch in full.

    OFFSET_STUDY=servo signoff sim signoff/inudriftlock.toml offset --corner tt --out build/offset-study-servo-tt

- servo (2026-12-21, 00:48 to 01:02 UTC, 825 s of CPU): vcm's divider removed, and the DN sink's
  gate (idl_tdc_cp's vbn pin) fed from vbn + (vcm - VDD/2) through an ideal amplifier of gain 1
  and a 1 us RC (1 Mohm, 1 pF): with nothing else returning current into vcm, the UP and DN idle
  currents, the same devices that make the pulses, are equal by Kirchhoff's law at vcm, each
  seed's mismatch included. **study_servo_offset_3sigma_ps = 6.157**: mean -0.19 ps, sigma
  1.99 ps, nominal -0.01 ps (Q1 -0.5263 fC, Q0 +0.5265 fC), vcm 319 mV nominal (the gain-1 loop
  leaves it 31 mV under VDD/2), sigma 22.6 mV over the seeds, slope_ratio 1.1156, repeat_max
  0.10 ps, no retries. Per seed (ps): -1.82, 0.40, -2.23, 2.64, 1.06, 1.56, -1.15, 2.72, -2.12,
  -2.91, -4.97, 0.54, -1.77, -1.05, 1.75, -2.47, -1.10, 1.69, -0.82, 3.05, -1.02, 1.90, -0.28,
  -3.11, 2.54, 1.27, 0.22, -0.51, 0.19, 0.14.
  Reading: equal currents remove the systematic +4 ps and most of the spread; what is left (sigma
  2 ps) is the timing path's mismatch (muxes, gate) and the sources' difference between idle and
  pulse conditions. This is an ideal amplifier in a study, not a design: a transistor servo (its
  own offset adds to vcm's level, not to the currents' equality) is for analog/ (review L6) and
  was run at tt only.
