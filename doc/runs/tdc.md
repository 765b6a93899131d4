# TDC run record

Schematic throughout (transistors; nothing analog is drawn on ASAP7). Corners: tt 0.70 V 25 C,
ss 0.665 V 105 C (rscale = cscale = 1.15), ff 0.735 V 0 C (0.85). "Hand run" means the bench's own
functions (bench/tdc.py) driven from a work-folder script with the corner's header and the leaf
files, one ngspice process at a time, on a machine shared with seven more sessions.

<!-- make tdc: written by bench/run_plots.py from the runs it names -->
## The bench at every corner (make tdc)

Runs of `make tdc` at commit 24f24e9, the first started 2026-12-22 02:19 UTC, one corner at a time:

    signoff sim bench/sweeps.toml tdc --corner tt --out build/tdc/tt
    signoff sim bench/sweeps.toml tdc --corner ss --out build/tdc/ss
    signoff sim bench/sweeps.toml tdc --corner ff --out build/tdc/ff

Schematic. The figures as the bench printed them (its header defines each); ps, V, mV, /ps. Plot:
doc/plots/tdc_transfer.png, from the same runs (left, vint's step per cycle against e, measured;
right, the density that the fitted charges give).

| figure | tt | ss | ff |
|---|---|---|---|
| gain16_per_ps | 0.01251 | 0.00994 | 0.01455 |
| zero16_ps | 0.06 | 0.08 | 0.06 |
| tdc_zero16_ps | 0.42 | 0.56 | 0.42 |
| pfd_zero16_ps | 0.37 | 0.47 | 0.36 |
| tau16_ps | 37.78 | 49.93 | 30.94 |
| gain24_per_ps | 0.01263 | 0.00970 | 0.01454 |
| zero24_ps | 0.25 | 0.01 | -0.07 |
| tdc_zero24_ps | 0.65 | 0.35 | 0.20 |
| pfd_zero24_ps | 0.39 | 0.34 | 0.27 |
| tau24_ps | 37.79 | 50.19 | 31.08 |
| gain_per_ps | 0.01251 | 0.00970 | 0.01455 |
| gain_err_pct | -5.5 | -2.6 | -10.0 |
| zero_ps | 0.25 | 0.08 | -0.07 |
| tau_ps | 37.79 | 50.06 | 31.01 |
| sat_ok | 1 | 1 | 1 |
| vcm_op_v | 0.3442 | 0.3431 | 0.3339 |
| vint_op_v | 0.3432 | 0.3426 | 0.3330 |
| xn_op_v | 0.2730 | 0.2499 | 0.2827 |
| dn_sat_margin_v | 0.1418 | 0.0951 | 0.1653 |
| vcm_v | 0.3472 | 0.3497 | 0.3363 |
| vint_v | 0.3420 | 0.3444 | 0.3372 |
| vint_dev_mv | 15.3 | 26.4 | 21.8 |
| xn_v | 0.2719 | 0.2465 | 0.2826 |
| xn_dip_v | 0.0362 | 0.0264 | 0.0547 |
| c1_wrong | 0 | 0 | 0 |
| c1_ok | 1 | 1 | 1 |
| zero_d40_ps | -0.01 | -0.48 | -0.00 |
| zero_shift_d40_ps | 0.00 | 0.03 | 0.03 |
| gain_d40_pct | 0.1 | 0.1 | 0.6 |
| zero_d60_ps | -0.03 | -0.52 | -0.11 |
| zero_shift_d60_ps | -0.01 | -0.02 | -0.07 |
| gain_d60_pct | 0.0 | 0.0 | -1.9 |
| zero_d50_ps | -0.02 | -0.51 | -0.03 |
| gain_d50_per_ps | 0.01241 | 0.00966 | 0.01448 |
| cpu_seconds | 1332 | 1162 | 1529 |
<!-- /make tdc -->

The three commands above were run side by side (one ngspice process each, on a machine also
running a CI run) rather than one after another as `make tdc` runs them; the record and plot
were then written by `make tdc-plot COMMIT=24f24e9`. The bench at 24f24e9 starts its sweep with
six cycles at e = 0 (doc/notes/tdc-sweep-start.md) and one cycle a point.

Reading them (the plan's and design review R1's targets):
- tau, 40 ps +-25% (30 to 50 ps): 37.79 / 50.06 / 31.01 ps at tt / ss / ff; at ss N = 24 reads
  50.19 ps and N = 16 49.93 ps, so ss is 0.06 ps over the window's top (signoff/pending,
  tdc-tau-corners). Against the second round below (50.27 ps at ss, the cells before the sizing
  for matching) tau at ss fell 0.21 ps.
- Gain against 1/(2 tau), within 25%: -5.5 / -2.6 / -10.0%. Zero less the PFD's, within 2 ps:
  +0.25 / +0.08 / -0.07 ps.
- Saturation, case C1 (the charge's sign over the whole cycle) and case C2 (40% and 60% ref duty)
  pass at every corner.
- CPU 1,332 / 1,162 / 1,529 s, 4,023 s in all.

The runs at c2b40d4 (00:42 UTC, each point of the sweep run twice in place of the warm cycles)
gave tau 38.09 / 49.94 / 30.87 ps, gain -5.7 / -3.0 / -9.3%, zero +0.29 / -0.20 / +0.15 ps and
1,435 / 1,331 / 1,729 s of CPU.

Two earlier starts of `make tdc` stopped, and the bench was mended for each: at 4289b7a the tt
divider deck found no operating point (doc/notes/tdc-bench-divider-op.md), and at b2de9d9 the ss
sweep had too few cycles of bit 1 to fit (doc/notes/tdc-bench-sweep-bits.md; its tt run at
b2de9d9 had tau 38.24 ps, gain -6.3%, zero -0.36 ps, 984 s of CPU, one cycle a point).

## Third round (2026-12-21): fit() at every corner, in the model bench; tau at 25 kohm; C1 and C2

### fit(): its stop at ff, and its cost

fit() (div from a source through 200 ohm and two kit inverters, high for the divider's 8 input
cycles; the loop's bias, PFD and pump input stages beside the TDC) by hand with the committed cells
(2ad3f1d; the model bench's headers of the CI run of a50a664), gear (maxord 2):

| corner, form | chgtol, largest step | result | time points | tau | gain | gain x 2 tau | zero (TDC) | zero (PFD) | CPU |
|---|---|---|---|---|---|---|---|---|---|
| ff, six points twice (as committed before) | 1e-16, 5 ps | ran | | 30.89 ps | 0.014708 /ps | 0.909 | +0.23 ps | +0.45 ps | 144 s (with the estimate) |
| tt, six points twice | 1e-16, 20 ps | stopped at 56.187 ns | | | | | | | |
| tt, six points twice | trap, 1e-17, 20 ps | stopped at 28.211 ns | | | | | | | |
| tt, six points twice | 1e-17, 20 ps | ran | 12,590 | 38.15 ps | 0.012205 /ps | 0.931 | +0.58 ps | +0.48 ps | 123 s |
| tt, six points twice | 1e-17, 50 ps | ran | 11,148 | 38.15 ps | 0.012202 /ps | 0.931 | +0.58 ps | +0.48 ps | 118 s |
| ff, six points twice | 1e-17, 50 ps | ran | 11,049 | 30.86 ps | 0.014686 /ps | 0.906 | +0.36 ps | +0.44 ps | 116 s |
| ff, six points twice, the cells of the first stop (2c97116's idl_tdc, idl_tdc_cp, idl_bias) | 1e-17, 50 ps | ran | 10,925 | 30.94 ps | 0.014311 /ps | 0.885 | -0.02 ps | +0.47 ps | 131 s |
| **tt, four points twice (committed, 39dfe97)** | **1e-17, 50 ps** | ran | 8,564 | 38.10 ps | 0.012290 /ps | 0.937 | +0.26 ps | +0.51 ps | 98 s |

(CPU of the transient alone; the delay path's estimate adds about 6 s, which the model bench has
measured already and passes in.) The stops and their cause: doc/notes/tdc-fit-ff.md. Against the
bench with the real divider at tt after the pump's change (doc/runs/offset.md, c12a185: tau
38.25 ps, gain 0.01214 /ps, TDC less PFD -0.50 ps at the N farther off, tdc_zero16 +0.10 ps), the committed
fit reads tau 0.15 ps lower, the gain 1.2% higher and the TDC less the PFD -0.25 ps: the same
transfer within the bench's own scatter between N = 16 and 24.

### In the model bench, at every corner

The model bench now runs fit() at both of its temperature ends (0 and 105 C) at the corner's
supply and kit corner, and takes tau = 1/(2 gain) and the zero (doc/runs/model.md, section The
TDC's fitted gain and zero). Its figures, schematic:

| corner, temperature | gain /ps | against 1/(2 tau) | tau at the gate | zero (TDC) | zero (PFD) | TDC less PFD | largest step | CPU |
|---|---|---|---|---|---|---|---|---|
| tt, 0 C | 0.01245 | -7.0% | 37.38 ps | +0.12 ps | +0.48 ps | -0.36 ps | 50 ps | 105 s |
| tt, 105 C | 0.01185 | -4.6% | 40.25 ps | +0.76 ps | +0.61 ps | +0.15 ps | 50 ps | 76 s |
| ss, 0 C | 0.01004 | -5.3% | 47.16 ps | -0.46 ps | +0.55 ps | -1.01 ps | 10 ps (50 ps stopped) | 103 s |
| ss, 105 C | 0.00977 | -1.1% | 50.60 ps | +0.60 ps | +0.68 ps | -0.08 ps | 50 ps | 54 s |
| ff, 0 C | 0.01448 | -10.2% | 30.99 ps | +0.43 ps | +0.48 ps | -0.04 ps | 50 ps | 93 s |
| ff, 105 C | 0.01414 | -6.2% | 33.16 ps | +0.12 ps | +0.58 ps | -0.46 ps | 50 ps | 63 s |

Runs: build/h-model-tt2 (e75e921), build/h-model-ss2 and build/h-model-ff (720ecae). Gain
within 25% of 1/(2 tau) (review R1) and the zero within 2 ps of the PFD's at every corner and
both temperature ends; 156 to 181 s of CPU a corner for the two. At the sign-off corners'
own temperatures the bench with the real divider read (second round below, before the TDC
pump's change): ss, 105 C tau 50.27 ps, gain 0.00987 /ps (-1.0%), TDC less PFD +0.56 ps; ff,
0 C 31.09 ps, 0.01429 /ps (-11.2%), -1.03 ps: the fit's tau within 0.33 ps and its gain within
1.3% of the bench's; the zeros differ by 0.6 ps (ss) and 1.0 ps (ff), where the pump's change
moved the bench's zero by 0.15 ps at tt. The fit's own scatter with its points: at ss, 0 C the
six points twice (10 ps, by hand: zero +0.42 ps, PFD +0.54 ps, gain 0.010192 /ps, tau 47.02 ps)
against the four points twice above (-0.46 ps, 0.010045 /ps): 0.9 ps of zero and 1.5% of gain;
at tt, 25 C 0.3 ps and 0.7% (the table of fit()'s cost above). The tau at ss, 105 C (50.60 ps)
is the fit's; tau at the corners is judged on the bench (below).

### In the loop bench, at tt

The loop bench (model/idl_model.py loop) takes the same fit at its corner (tau = 1/(2 gain) for
its design, the zero into its design):

    signoff sim signoff/inudriftlock.toml loop --corner tt --out build/h-loop-tt   (05b64cc, 10:44 to 11:05 UTC)

The fit as by hand (gain 0.01229 /ps against 1/(2 tau) 0.01312 /ps, tau 38.10 ps, zero +0.26 ps
against the PFD's +0.51 ps; about 98 s of CPU added to the bench); the loop's tau 40.7 ps where
the delay path gave 33.5 ps, so the design took Ki 2^-1 (zeta 1.031, 7.27 MHz and 1.29 dB by the
equations) where the CI run of a50a664 took 2^-2 (zeta 1.324). The settling run (schematic but
for the behavioural ring and divider) settled within its first 32 cycles and locked: static error 0.22 ps
(0.87 ps in the CI run), delta -0.22 ps (+1.68), spur -60.4 dBc (-54.7), bit density 0.5000,
codes 269 to 270; agree over its 32 cycles 30.5% (37.7% in the CI run). **The transistor run
failed**: started from the settled code 270 + 1 (the behavioural fit's rest; 270 in the CI run),
its deck found no operating point ("singular matrix" at xpll.xdiv.x3's inner node, gmin and
source stepping failed, "Transient op failed"), so the bench stopped with locked, power_mw and
agree_pct unprinted: cpu_seconds 1,293 at the stop (signoff/pending, loop-tdc-fit). By hand
(the operating point alone, the decks cut to 20 ps): the CI run's transistor deck (code 270) finds
its operating point here only by source stepping, after both gmin steppings fail; the same deck
from this run (code 271, Ki 2^-1) fails all three.

    signoff sim signoff/inudriftlock.toml loop --corner ff --out build/h-loop-ff   (e82f46f, 11:30 to 12:15 UTC)

At ff the fit (the same as the model bench's at 0 C: gain 0.01448 /ps, tau 30.99 ps, zero +0.43
ps against the PFD's +0.48 ps) gave the loop's tau 34.5 ps where the delay path gave 28.1 ps, and
Ki 2^-1 (zeta 1.047) where the CI run of a50a664 took 2^-2 (zeta 1.337). The bench ran to its
end: locked 1, static error 0.36 ps (0.56 in the CI run), delta -0.58 ps (+1.09), spur
-70.9 dBc (-59.8), power 1.879 mW, the transistor run from code 515 counted right with the right
sign (e 24.8 to 5.9 ps over its ten cycles), agree_pct 24.3% (29.4%); cpu_seconds 2,647 against
1,907 in the CI run (the fit about 95 s of it; the rest is the machine's load: its transistor
run took 847 s against 695 s for the same ten cycles). Not run at ss.

### Attempt 1 at tau at the corners: 25 kohm

A copy of the tree at 2ad3f1d with idl_tdc_delay's resistor at 25 kohm (not committed), bench
`tdc` through sign-off, 2026-12-21, one run at a time beside one other:

    signoff sim signoff/inudriftlock.toml tdc --corner ss --out build/h-tdc25-ss   (10:04 to 10:21 UTC)
    signoff sim signoff/inudriftlock.toml tdc --corner ff --out build/h-tdc25-ff   (10:25 to 10:33 UTC)
    signoff sim signoff/inudriftlock.toml tdc --corner tt --out build/h-tdc25-tt   (10:34 to 10:41 UTC)

| figure | tt | ss | ff |
|---|---|---|---|
| tau16_ps | 37.37 (from tdc_16.csv) | 48.70 | 30.12 (from tdc_16.csv) |
| tau24_ps | not run | 48.70 | not run |
| tau_ps (printed) | none: stopped | **48.70** | none: stopped |
| gain_per_ps, gain_err_pct | 0.01265 at N = 16 (from tdc_16.csv), -5.4% | 0.01027, +0.1 | none |
| zero_ps (TDC less PFD) | -0.25 at N = 16 (from tdc_16.csv) | +0.19 | none |
| sat_ok | | 1 | |
| vcm_op_v, vint_op_v | | 0.3447, 0.3442 | |
| dn_sat_margin_v, vint_dev_mv | | 0.0936, 16.7 | |
| cpu_seconds | 400 at N = 16, then stopped | 1,014 | 506 at N = 16, then stopped |
| how it ended | N = 24's calibration run: "Transient op failed, timestep too small" (the first kit inverter's input) | ran to its end | N = 16's charges: bit 0 in two cycles 6.7 ps apart, fewer than the fit asks for |

ss comes inside (48.70 ps against 50.27 ps at 27 kohm, 2.6% under the window's top); ff at
N = 16 sits 0.12 ps inside the bottom (30.12 against 30 ps). The bench did not finish at tt and
ff, so the cell keeps 27 kohm and tdc-tau-corners stays open (the note on tau at the corners:
its attempt 1, the slopes it measured and the next step, about 25.7 kohm, after the bench's two
stops are mended). The loop bench was not rerun for it (the cell did not change).

### Cases C1 and C2 (the second review of the plan), div from a source

bench/tdc.py `cases` (called at the end of the bench's main; run here by hand with the bench's own
functions, commit 4ccaefc, cells of 2ad3f1d, the model bench's headers of the CI run):

| corner (the model bench's header: temperature, N) | C1: bits used in each segment, e = -1.9, -1.0, -0.3, +0.3, +1.0, +1.9 ns | C1: vint's step in each segment's first cycle (mV) | c1_wrong, c1_ok | C2: zero shift at 40% / 60% duty | C2: gain at 40% / 60% | TDC less PFD at 50% | CPU |
|---|---|---|---|---|---|---|---|
| tt (25 C, N = 20) | 000 000 000 001 111 111 | -313, +1, +2, +170, +218, -0 | 0, 1 | +0.01 / -0.01 ps | -0.1% / 0.0% | -0.25 ps | 377 s (cases), 207 s (C1 again) |
| ss (105 C, N = 24) | 000 000 000 000 111 111 | -295, +1, +3, +144, +201, +1 | 0, 1 | +0.04 / -0.57 ps | -0.0% / -1.2% | -0.08 ps | 412 s (cases), 195 s (C1 again) |
| ff (0 C, N = 16) | 100 000 000 001 111 111 | -368, +1, +2, +209, +163, -0 | 0, 1 | +0.03 / -0.07 ps | +0.6% / -1.9% | -0.04 ps | 420 s |

Hand runs of 2026-12-21, 11:00 to 11:27 UTC: `cases` at tt and ss with the first form of the C1
check (commit 4ccaefc; its C2 figures stand), then C1 again with the committed check (8f1fb88),
and `cases` at ff at 8f1fb88. In every cycle at every corner the charge had e's sign or vint sat
at that rail (the small steps of +1 to +3 mV at -1.0 and -0.3 ns are vint at 2 to 5 mV, the
lower rail; -0 to -3 mV at +1.9 ns, vint at 0.66 to 0.72 V); -1.9 ns is div falling before ref
rises at N = 20 and 24 (div high 1.6 and 1.33 ns), and its first cycle drove vint down 295 to
368 mV. C2: at 40% and 60% ref duty the transfer is the 50% one within 0.6 ps of zero and 2% of
gain (the fit's own scatter, above, is 0.3 to 0.9 ps). C1 and C2 ran with div from a source, not
the real divider.

The first form of the C1 check (every bit from each segment's second cycle on) failed at tt at
+300 ps after three cycles at -300 ps: bits 0, 0, 1 while vint climbed 170, 165 and 120 mV a
cycle from 7 mV, where the -300 ps cycles had left it at the rail. That is the integrator's
memory, not a charge of the wrong sign, so the check became the charge's sign in every cycle
(unless vint is within 0.1 V of the rail that the sign points to) and each segment's last bit.
The whole bench (the real divider's sweep, then the cases) through sign-off at tt:

    signoff sim signoff/inudriftlock.toml tdc --corner tt --out build/h-tdc-tt   (e82f46f, 11:30 to 12:00 UTC)

tau_ps 38.25 (38.18 / 38.31 at N = 16 / 24), gain_per_ps 0.01215 (gain_err_pct -7.2), zero_ps
-0.50 (tdc_zero16 +0.10, tdc_zero24 -0.09, pfd_zero16 +0.37, pfd_zero24 +0.41), sat_ok 1,
vcm_op_v 0.3441, dn_sat_margin_v 0.1418, vint_dev_mv 32.4: the same as the run at c12a185 in
doc/runs/offset.md to every printed digit but for gain_per_ps and gain_err_pct (0.01214 and -7.3
there); c1_ok 1
(c1_wrong 0, the bits and steps of the table above), zero_shift_d40_ps +0.01, zero_shift_d60_ps
-0.01, gain_d40_pct -0.1, gain_d60_pct 0.0, zero_d50_ps -0.25; cpu_seconds 1,759 (the cases
about 550 of it; the bench is not in CI, no row reads it). Not run through sign-off at ss or ff.

## Second round: the common-mode level (review L6), tau at the corners, the real divider

### Bench `tdc` through sign-off

    signoff sim signoff/inudriftlock.toml tdc --corner CORNER --out build/tdc-CORNER

Runs of 2026-12-20/21 at the commit that carries this record's first version (bench/tdc.py as
committed; each corner's folder build/tdc-CORNER, not committed). Figures as the bench printed
them (its header defines each); ps, V, mV, /ps. Schematic.

<!-- rows -->
| figure | tt | ss | ff |
|---|---|---|---|
| gain16_per_ps | 0.01232 | 0.00987 | 0.01429 |
| gain24_per_ps | 0.01226 | 0.00983 | 0.01447 |
| gain_per_ps | 0.01226 | 0.00987 | 0.01429 |
| gain_err_pct | -6 | -1 | -11.2 |
| tdc_zero16_ps | 0.12 | 1.06 | -0.63 |
| pfd_zero16_ps | 0.34 | 0.5 | 0.39 |
| zero16_ps | -0.22 | 0.56 | -1.02 |
| tdc_zero24_ps | 0.04 | 0.9 | -0.69 |
| pfd_zero24_ps | 0.39 | 0.45 | 0.33 |
| zero24_ps | -0.35 | 0.45 | -1.03 |
| zero_ps | -0.35 | 0.56 | -1.03 |
| tau16_ps | 38.17 | 50.11 | 31.05 |
| tau24_ps | 38.31 | 50.43 | 31.14 |
| tau_ps | 38.24 | 50.27 | 31.09 |
| sat_ok | 1 | 1 | 1 |
| vcm_op_v | 0.3456 | 0.3222 | 0.366 |
| vint_op_v | 0.3446 | 0.3216 | 0.365 |
| xn_op_v | 0.2699 | 0.2235 | 0.3076 |
| dn_sat_margin_v | 0.1552 | 0.0848 | 0.2052 |
| vcm_v | 0.3485 | 0.3282 | 0.3681 |
| vint_v | 0.3383 | 0.3195 | 0.3578 |
| vint_dev_mv | 33.9 | 32.2 | 35.8 |
| xn_v | 0.2716 | 0.2267 | 0.309 |
| xn_dip_v | 0.0289 | 0.0164 | 0.0557 |
| cpu_seconds | 1124 | 1072 | 1335 |
<!-- /rows -->

Reading them:
- Gain: the bench's gain against 1/(2 tau) with tau as measured in the same cycles (row
  gain_err_pct, the N farther off): within the 25% of design review R1 at every corner run.
- Zero: zeroN_ps is the TDC's zero less the PFD's zero (both e at the pins, from the same cycles);
  within 2 ps at every corner run.
- Saturation: sat_ok = 1: at +2 tau (of the bench's estimate; about 1.7 to 1.8 of the TDC's own
  tau) every cycle moved vint up whatever its bit, and the bit ended 1; the mirror at -2 tau.
- vcm and vint: the operating point within 10 mV of VDD/2; vint at vcm within 1 mV there and
  within 34 mV (vint_dev_mv) through the sweep inside +-0.6 tau. The DN sink's drain between
  pulses (xn_v) stays 75 to 100 mV under vcm, in saturation (dn_sat_margin_v at the operating
  point); xn_dip_v is its dip at each DN pulse's start, by design (idl_tdc_cp's switch order).
- tau within 40 ps +-25% (30 to 50 ps): 38.24 ps at tt, 31.09 ps at ff; 50.27 ps at ss, 0.5%
  over the top: not met (the note on tau at the corners, with the next step).
- gain_err_pct: -6.0 (tt), -1.0 (ss), -11.2 (ff); zero_ps: -0.35, +0.56, -1.03 ps.
- CPU seconds: 1,124 (tt), 1,072 (ss), 1,335 (ff), on the shared machine.
- CPU: over the task's 15-minute aim at every corner (the divider at 4 and 6 GHz holds the
  step near 2 ps; the convergence note, item 6).
- Plot: doc/plots/tdc_transfer.png, made from these three runs' cycle tables by
  `python3 bench/tdc.py plot doc/plots/tdc_transfer.png build/tdc-tt/spec/tdc/tt build/tdc-ss/spec/tdc/ss
  build/tdc-ff/spec/tdc/ff`: left, vint's step per cycle against e (both bits, measured); right,
  the density that the fitted charges give (an equation of the measured lines; 0 and 1 drawn
  outside +-tau, where the runs showed saturation).
- Counted densities (one cycle a point) are in each run's log beside the charge-balance density;
  they are a check of sign only.

fit(), the cheap form for the loop and model benches (div from a source, six points twice), by
hand with the committed cells (hand headers with the corner's parameters):

| corner | tau | gain | gain x 2 tau | zero (TDC) | zero (PFD) | CPU |
|---|---|---|---|---|---|---|
| tt, largest step 5 ps (as committed) | 38.07 ps | 0.012361 /ps | 0.941 | +0.54 ps | +0.48 ps | 171 s |
| tt (an earlier form: eight points twice, the comparator's outputs set by `.ic`, 10 ps) | 37.99 ps | 0.012617 /ps | 0.959 | +0.72 ps | +0.47 ps | 121 s |
| ss, 10 ps | 50.22 ps | 0.010001 /ps | 1.004 | +1.67 ps | +0.65 ps | 98 s |
| ff, 10 ps | stopped at 16.2 ns: "timestep too small" at the first kit inverter's input (the convergence note, item 7) | | | | | |
| tt with 25 kohm in the delay (not committed), 10 ps | stopped the same way at 16.3 ns | | | | | |
| ss with 25 kohm in the delay (not committed), 10 ps | 49.28 ps | 0.010210 /ps | 1.006 | +1.60 ps | +0.64 ps | 110 s |

fit() at ss ran at the 10 ps step before the step was cut to 5 ps for this deck; ss and ff at
5 ps: ff stopped again, at 1.62113e-08 s ("timestep too small" at the same node), so fit() does not yet
run at ff; ss at 5 ps was not run.


### Hand runs, 2026-12-20

Operating point (the bench's `op` deck: idl_bias from 10 uA through the loop decks' PMOS mirror,
the PFD on ref and div, div from a source; nothing forced), after the L6 fix:

| corner | VDD/2 | vcm | vint | DN sink drain | its Vdsat | vbp | vbn |
|---|---|---|---|---|---|---|---|
| tt | 0.3500 | 0.3456 | 0.3446 | 0.2699 | 0.1148 | 0.3739 | 0.3374 |
| ss | 0.3325 | 0.3222 | 0.3216 | 0.2235 | 0.1388 | 0.3502 | 0.3460 |
| ff | 0.3675 | 0.3660 | 0.3650 | 0.3076 | 0.1024 | 0.4125 | 0.3235 |

Before the 10 Mohm from vint to vcm, the same deck put vint at 0.0613 V (tt), 0.2056 V (ss),
0.0464 V (ff): leakage alone (note on vint's start). Before the L6 fix the review measured vcm at
0.142 V on the loop's settling deck at tt (the first cut's 4 + 4 fins and 2 x 100 kohm).

tau in the TDC (the bench's deck with div from a source, three or four cycles at e = 0, c2a - c1a
less e at the gate's inputs) and in the fit's deck (mux, delay, mux less one mux), ps:

| delay | TDC tt / ss / ff | fit's deck tt / ss / ff |
|---|---|---|
| first cut: lvt, 8 + 8 fins of load | 42.4 / 56.8 / not run | 38.30 / 49.69 / 31.78 |
| slvt, 7 + 7 fins of load | 36.4 / 48.4 / 29.7 | 32.65 / 42.07 / 27.44 |
| slvt, 30 kohm into 1 + 1 fins | 38.4 / 50.0 / 31.5 | 34.72 / 43.78 / 29.22 |
| slvt, 27 kohm (committed) | the bench, above | 33.51 at tt (the bench's estimate) |

More variants in the note on tau at the corners.

fit() at tt, div from a source (an earlier form: eight points twice, the comparator's outputs set
by `.ic`), against the integration options:

| options | tau | gain | zero | PFD zero | CPU |
|---|---|---|---|---|---|
| gear maxord 2, chgtol 1e-17, 10 ps | 37.89 ps | 0.012456 /ps | +0.92 ps | +0.45 ps | 175 s |
| gear maxord 2, chgtol 1e-16, 10 ps | 37.99 ps | 0.012617 /ps | +0.72 ps | +0.47 ps | 121 s |
| trap, chgtol 1e-16, 10 ps | stopped at 4.26 ns ("timestep too small" at the first ref edge) | | | | |

Cost of the deck with the divider (N = 16, 4 ns, tt, the calibration deck, kit inverters then in
its clock chain): gear, chgtol 1e-17: 2,363 time points, 10,274 iterations, 52 s of transient
after 22 s of operating point; chgtol 1e-16: 1,222 points, 30 s; chgtol 1e-15: stopped at 23 ps;
trap, chgtol 1e-17: 1,609 points, 33 s.

Failures on the way (each in a note): the first tt launch of this round (kit inverters in the
divider's clock chain, gear, chgtol 1e-17) was stopped by hand after its calibration run took
about 150 s for 12 ns; the second stopped in its calibration run ("Transient op failed": singular
matrix at the comparator) with the comparator's outputs set by `.ic` next to the divider; trap at
10 and 20 ps stopped near the start at the first kit inverter's input (the convergence note).

## First cut (tt: 0.7 V, 25 C, cscale = rscale = 1), as recorded then

### Bench `tdc` (bench/tdc.py): not completed

    signoff sim signoff/inudriftlock.toml tdc --corner tt --out /tmp/work_tdc/signoff -j 1

The bench as written (div from the transistor divider at N = 16 and 24 through idl_buf, 4 TDCs on
one divider per deck, 12 points per N, 4 + 32 + 3 reference cycles a deck, 3 ngspice processes)
was stopped by sign-off at its 30-minute limit while the first three N = 16 decks were still
running (25 min of CPU each at that point). It printed no figures. Cause: the runs through idl_buf
stop with "timestep too small" at a 5 ps maximum step (doc/notes/tdc-convergence.md), so the bench
uses 2 ps, and a deck of 4 TDCs with the divider takes well over 30 minutes of CPU. To close: a
larger `minutes` for the bench, fewer cycles or points, or a buffer that runs at a 5 ps step.

A second attempt (the same command, `--out` in a work folder) with the bench trimmed to 6 points over
+-2 tau, 2 over the whole cycle and 2 of duty for each N, 5 TDCs a deck, 16 counted cycles and 2
ngspice processes, on a machine loaded with the CI run's nine benches, had finished no deck after
55 minutes (the first two N = 16 decks were still running) and was stopped. No figure with the
real divider exists yet: open as `tdc-real-divider` in signoff/pending.

### Hand sweep with a pulse-fed div (tt)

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

### Leaf measurements (hand decks, tt)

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

Since (2026-12-21): with the divider's stated start merged (branch h-agree), the loop bench with the
TDC's fit found the transistor run's operating point at tt, ss and ff, in the integration run
(doc/runs/loop-agree.md, attempt 6) and in the CI run of 0916835 (doc/runs/ci.md); the open item
loop-tdc-fit is closed by those runs.
