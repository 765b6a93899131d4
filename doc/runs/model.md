# Run record: the model bench `model`

Bench `model` (`python3 model/idl_model.py model`, code in model/idl_loopmodel.py) through sign-off,
one corner at a time, one ngspice process at a time, from the project's root:

    make cosim vco
    signoff sim signoff/inudriftlock.toml model --corner ss --out build/model-ss
    signoff sim signoff/inudriftlock.toml model --corner ff --out build/model-ff
    signoff sim signoff/inudriftlock.toml model --corner tt --out build/model-tt
    python3 model/plot_transfer.py build/model-tt/spec/model/tt/transfer.csv doc/plots/model_transfer_tt.png

Runs of 2026-12-20 and 2026-12-21 (UTC), commits below,
on a machine shared with seven other helpers' runs. Every figure below is from the **model**: the
behavioural loop (model/idl_loop.cir: the phase-domain ring and divider of model/idl_vco.va in
OpenVAF, PFD, pump, TDC and DAC as fitted behavioural elements, the integral filter
rtl/idl_integral.sv in d_cosim) with its parameters fitted from **schematic** (transistor) runs of
the blocks at the same corner, made by the same bench run. Nothing is read from another bench.

## What the bench does (and what it assumes)

- The ring's laws at 0 and 105 C (the header's own .temp replaced): five tuning points a temperature
  (bench/tune.py `measure` in the runs below; since commit c675cad one batched `measure_many` call; bands 0 and 31 at codes 0 and 1023, band 15 at code 512), then
  vr = v1*(I/iref)^beta (least squares over the five), f = (I/iref)^alpha(band)/r(band) with alpha
  linear in band (from bands 0 and 31) and r quadratic through bands 0, 15 and 31. At tt, 0 C a
  line through bands 0 and 31 alone (an earlier form of the bench) missed band 15 at code 512 by
  1.0% in f (4.276 GHz against 4.318 GHz measured), so the fifth point stays.
- The pump and the TDC at both temperatures (bench/pump_fit.py): DC current at each kp, the charge
  slope through the PFD near e = 0 and Q0 (mean charge per cycle of the +-4 ps runs, read from
  `pump_slope`'s own logs) at kp = 1, taken to other kp by the DC current; tau.
- Each channel N = 16..24 designed as the logic would set it: the band nearest N x 250 MHz at code
  512 (the band search), the code that reaches fv there (moved by Q0/(T x Ilsb)), Kc = alpha*f/I;
  one kp and one Ki = 2^-k a channel for both temperatures (kp: bp nearest 0.15, 0.135 for
  N >= 22, at the worse end; k: the largest Ki with zeta >= 1 at both ends).
- The behavioural TDC takes its density's gain as 1/(2 tau) and its zero as 0: the TDC bench's
  fitted gain and zero need that bench's own run (hours), which this bench does not make. (Until
  the runs of section The TDC's fitted gain and zero, 2026-12-21: since then it takes the gain and
  zero of the TDC's fit at each temperature end, and tau = 1/(2 gain).)
- Each channel and temperature end: one behavioural run of 500 reference cycles, a reference phase
  step of +tau/2 at cycle 80 and back at cycle 290; the loop's equations (bp, bi) fitted by least
  squares to div's response over both windows (10 cycles before each step to 200 after), and
  `bw_mhz`, `peaking_db` are that fitted transfer's. The transfer read directly from the
  responses' spectrum is printed beside it; it scatters by up to about 10% in bandwidth and
  0.15 dB in peaking from one numerical setting to the next (the TDC's and the code's
  quantisation over 200 cycles), which is why the fit is the figure. A run stops the bench when
  the fit misses by more than 5% rms of the step, or the code was outside [16, 1007] or spread
  over more than 8 codes in the 60 cycles before the first step.
- Model errors on record: doc/notes/model-*.md (edges read between time points, a singular
  matrix at vr, the phase moved before the first edge, the bandwidth grid, the pump's slope across
  temperature).

## Results

Commits: ss at 965dbfb; ff and tt at 33c48dc (the same bench but for a channel that the ring
can't reach, which 965dbfb stopped at and 33c48dc reports, runs the others, and then fails on).
The dispatch's clean message for that stop (in place of a Python traceback) came after the ff run.

| corner | bw_mhz (printed values) | peaking_db | result | cpu_seconds (fits + behavioural runs) | wall |
|---|---|---|---|---|---|
| ss (0.665 V; fits at 0 and 105 C) | 18 values, 6.01 to 8.32 MHz | 0.85 to 1.40 dB | both rows met at every channel and both ends | 1,090 s (818 + 272) | 18 min 16 s |
| tt (0.70 V; fits at 0 and 105 C) | 18 values, 6.28 to 8.24 MHz | 0.74 to 1.15 dB | both rows met at every channel and both ends | 1,162 s (880 + 281) | 19 min 43 s |
| ff (0.735 V; fits at 0 and 105 C) | 17 values, 6.33 to 8.28 MHz | 0.52 to 1.02 dB | the 17 met; N = 16 at 105 C not reachable (below), so the bench exits 1 and both rows read "not measured" at ff | 1,118 s (867 + 251) | 18 min 45 s |


**ff, N = 16 at 105 C: not reachable.** The ring at ff, 105 C runs at 4.056 GHz in its slowest
band (31) at code 0, so 4.0 GHz needs code -173: the band bank's range misses there (the tuning
bench's fmin at ff, 105 C, already on signoff/pending). The bench prints every other channel and
then fails with that channel named; it does not drop it silently.

**Equations against the model run.** Across the 53 points of the three runs the fitted bp sits
-3% to +7.5% from the equations' bp (bp = Kc*Ip/fv from the fitted blocks), the fitted bi -29% to
+26% from g*Ki/tau (the integral path's small share of a step response, seen through the TDC's and
the code's quantisation, is the least certain part of the fit), the bandwidth -3% to +7% and the
peaking -0.22 to +0.15 dB from the equations'; the rms misfit of the fits is 0.9% to 2.9% of the
step. The transfer read directly from the responses' spectrum scatters further (bandwidth -18% to
+12% of the fitted one, peaking -0.11 to +0.28 dB), which is the reason the figure is the fit's.

**Design chosen (the loop's equations from the fitted blocks).** kp = 2 for N = 16 to 21 and kp = 1
for N = 22 to 24 at tt and ss (bp 0.15 to 0.16, and 0.125 to 0.135); at ff kp = 1 but N = 21 (kp 2).
Ki: 2^-1 at tt, 2^0 for N = 16 to 21 and 2^-1 above at ss, 2^-2 at ff (2^-1 at N = 21); zeta from
1.02 (ss, 0 C) to 1.55 (ff, 105 C).

### Per channel

Copied from each run's log lines (`# N .. at .. C (equations)` and `(behavioural loop ...)`):
Kc, kp, Ki, bp and zeta are the design's; "fitted bp, bi; misfit" is the loop's equations fitted
to the model run's two step responses, with the rms misfit as a share of the step; bw_mhz and
peaking_db are the printed figures; the last column is read directly from the responses' spectrum.

### ss

| N | temp C | band | code | Kc MHz/uA | kp | Ki | bp | zeta | equations: bw MHz, peaking dB | model run: fitted bp, bi; misfit | bw_mhz | peaking_db | spectrum read: bw, peaking |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 0 | 10 | 451 | 1.7093 | 2 | 2^-0 | 0.1604 | 1.035 | 8.42, 1.30 | 0.1560, 0.00568; 1.84% | 8.16 | 1.29 | 7.96, 1.21 |
| 16 | 105 | 12 | 523 | 1.4944 | 2 | 2^-0 | 0.1547 | 1.079 | 7.99, 1.21 | 0.1582, 0.00548; 1.54% | 8.20 | 1.23 | 7.86, 1.22 |
| 17 | 0 | 8 | 365 | 1.8249 | 2 | 2^-0 | 0.1612 | 1.038 | 8.46, 1.29 | 0.1585, 0.00589; 1.62% | 8.32 | 1.30 | 7.51, 1.44 |
| 17 | 105 | 10 | 518 | 1.5810 | 2 | 2^-0 | 0.1540 | 1.077 | 7.95, 1.21 | 0.1539, 0.00470; 1.33% | 7.84 | 1.13 | 7.78, 1.18 |
| 18 | 0 | 7 | 692 | 1.8717 | 2 | 2^-0 | 0.1561 | 1.021 | 8.20, 1.32 | 0.1538, 0.00577; 1.58% | 8.11 | 1.34 | 7.30, 1.33 |
| 18 | 105 | 8 | 403 | 1.6844 | 2 | 2^-0 | 0.1550 | 1.080 | 7.99, 1.20 | 0.1554, 0.00515; 1.11% | 8.01 | 1.20 | 7.60, 1.28 |
| 19 | 0 | 5 | 404 | 2.0222 | 2 | 2^-0 | 0.1598 | 1.033 | 8.38, 1.30 | 0.1565, 0.00558; 1.56% | 8.16 | 1.27 | 8.13, 1.37 |
| 19 | 105 | 7 | 726 | 1.7207 | 2 | 2^-0 | 0.1500 | 1.063 | 7.77, 1.23 | 0.1499, 0.00491; 1.45% | 7.73 | 1.22 | 7.16, 1.24 |
| 20 | 0 | 4 | 588 | 2.0892 | 2 | 2^-0 | 0.1568 | 1.023 | 8.24, 1.32 | 0.1577, 0.00524; 1.41% | 8.13 | 1.19 | 8.16, 1.17 |
| 20 | 105 | 5 | 414 | 1.8562 | 2 | 2^-0 | 0.1537 | 1.076 | 7.94, 1.21 | 0.1516, 0.00535; 1.37% | 7.92 | 1.29 | 8.90, 1.24 |
| 21 | 0 | 3 | 716 | 2.1648 | 2 | 2^-0 | 0.1548 | 1.017 | 8.14, 1.33 | 0.1553, 0.00617; 1.42% | 8.26 | 1.40 | 7.33, 1.47 |
| 21 | 105 | 4 | 598 | 1.9108 | 2 | 2^-0 | 0.1507 | 1.065 | 7.79, 1.23 | 0.1542, 0.00528; 1.42% | 7.99 | 1.24 | 7.88, 1.24 |
| 22 | 0 | 2 | 786 | 2.2499 | 1 | 2^-1 | 0.1305 | 1.217 | 6.43, 0.97 | 0.1282, 0.00251; 1.12% | 6.24 | 0.90 | 6.35, 0.85 |
| 22 | 105 | 3 | 727 | 1.9731 | 1 | 2^-1 | 0.1262 | 1.271 | 6.15, 0.90 | 0.1287, 0.00249; 0.94% | 6.25 | 0.88 | 6.10, 0.91 |
| 23 | 0 | 1 | 798 | 2.3458 | 1 | 2^-1 | 0.1302 | 1.216 | 6.42, 0.97 | 0.1317, 0.00289; 0.98% | 6.49 | 0.96 | 6.12, 1.05 |
| 23 | 105 | 2 | 801 | 2.0439 | 1 | 2^-1 | 0.1251 | 1.265 | 6.09, 0.91 | 0.1260, 0.00235; 0.93% | 6.11 | 0.87 | 5.79, 0.91 |
| 24 | 0 | 0 | 751 | 2.4540 | 1 | 2^-1 | 0.1305 | 1.217 | 6.43, 0.97 | 0.1302, 0.00270; 1.21% | 6.37 | 0.93 | 6.33, 0.88 |
| 24 | 105 | 1 | 818 | 2.1242 | 1 | 2^-1 | 0.1246 | 1.263 | 6.06, 0.91 | 0.1247, 0.00223; 1.02% | 6.01 | 0.85 | 5.99, 0.84 |
    # ring's laws at 0 C: v1 0.3932 V beta 0.2524; alpha 0.7268 (band 0) 0.7638 (band 31); r 2.5311e-10 1.1973e-11 1.7434e-14 s; I0 1.6560 mA DAC step 160.7 nA; largest misfit at the points: f 0.000%, vr 0.092%
    # ring's laws at 105 C: v1 0.3765 V beta 0.3027; alpha 0.6570 (band 0) 0.7067 (band 31); r 2.4001e-10 1.0819e-11 2.4961e-14 s; I0 1.7203 mA DAC step 170.8 nA; largest misfit at the points: f 0.000%, vr 0.237%
    # pump and TDC at 0 C (vr 0.4521 V): DC 128.8, 156.5, 184.1, 211.7 uA (kp 0..3); charge slope 319.1 uA at kp 1 (2.039 x DC); Q0 0.597 fC at kp 1; tau 45.75 ps
    # pump and TDC at 105 C (vr 0.4504 V): DC 130.9, 159.4, 187.5, 216.2 uA (kp 0..3); charge slope 351.9 uA at kp 1 (2.207 x DC); Q0 1.589 fC at kp 1; tau 49.69 ps
    # fits: 818 s of CPU
    # behavioural runs: 272 s of CPU for 18 runs
    cpu_seconds = 1089.63

### ff

| N | temp C | band | code | Kc MHz/uA | kp | Ki | bp | zeta | equations: bw MHz, peaking dB | model run: fitted bp, bi; misfit | bw_mhz | peaking_db | spectrum read: bw, peaking |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 0 | 29 | 568 | 1.4353 | 1 | 2^-2 | 0.1391 | 1.407 | 6.66, 0.76 | 0.1400, 0.00199; 1.78% | 6.57 | 0.63 | 6.49, 0.86 |
| 17 | 0 | 26 | 615 | 1.5075 | 1 | 2^-2 | 0.1375 | 1.399 | 6.59, 0.77 | 0.1478, 0.00252; 2.14% | 7.05 | 0.71 | 5.78, 0.99 |
| 17 | 105 | 31 | 615 | 1.2947 | 1 | 2^-2 | 0.1417 | 1.538 | 6.68, 0.66 | 0.1516, 0.00224; 2.11% | 7.14 | 0.61 | 6.90, 0.78 |
| 18 | 0 | 23 | 575 | 1.5921 | 1 | 2^-2 | 0.1372 | 1.397 | 6.57, 0.77 | 0.1437, 0.00270; 2.77% | 6.92 | 0.79 | 6.34, 0.68 |
| 18 | 105 | 27 | 403 | 1.3863 | 1 | 2^-2 | 0.1433 | 1.547 | 6.76, 0.65 | 0.1474, 0.00211; 2.41% | 6.92 | 0.61 | 6.07, 0.68 |
| 19 | 0 | 20 | 447 | 1.6915 | 1 | 2^-2 | 0.1381 | 1.402 | 6.62, 0.77 | 0.1469, 0.00228; 2.89% | 6.95 | 0.66 | 6.11, 0.68 |
| 19 | 105 | 25 | 617 | 1.4217 | 1 | 2^-2 | 0.1393 | 1.525 | 6.57, 0.66 | 0.1405, 0.00262; 1.76% | 6.78 | 0.80 | 6.27, 0.81 |
| 20 | 0 | 18 | 531 | 1.7571 | 1 | 2^-2 | 0.1363 | 1.393 | 6.54, 0.78 | 0.1420, 0.00259; 2.24% | 6.82 | 0.78 | 6.87, 0.99 |
| 20 | 105 | 22 | 496 | 1.5028 | 1 | 2^-2 | 0.1398 | 1.528 | 6.60, 0.66 | 0.1422, 0.00199; 2.56% | 6.68 | 0.62 | 5.86, 0.73 |
| 21 | 0 | 16 | 556 | 1.8318 | 2 | 2^-1 | 0.1592 | 1.154 | 8.07, 1.08 | 0.1641, 0.00472; 1.53% | 8.28 | 1.02 | 8.67, 1.15 |
| 21 | 105 | 20 | 590 | 1.5528 | 2 | 2^-1 | 0.1619 | 1.261 | 8.05, 0.93 | 0.1629, 0.00349; 1.43% | 7.94 | 0.80 | 6.95, 0.82 |
| 22 | 0 | 14 | 523 | 1.9168 | 1 | 2^-2 | 0.1351 | 1.387 | 6.48, 0.78 | 0.1387, 0.00278; 2.19% | 6.74 | 0.86 | 6.36, 0.90 |
| 22 | 105 | 18 | 631 | 1.6102 | 1 | 2^-2 | 0.1362 | 1.508 | 6.43, 0.68 | 0.1383, 0.00209; 2.50% | 6.54 | 0.67 | 6.57, 0.69 |
| 23 | 0 | 12 | 430 | 2.0141 | 1 | 2^-2 | 0.1358 | 1.390 | 6.51, 0.78 | 0.1379, 0.00169; 2.62% | 6.40 | 0.56 | 6.69, 0.46 |
| 23 | 105 | 16 | 617 | 1.6758 | 1 | 2^-2 | 0.1356 | 1.505 | 6.40, 0.68 | 0.1371, 0.00155; 1.70% | 6.33 | 0.53 | 6.70, 0.58 |
| 24 | 0 | 11 | 642 | 2.0516 | 1 | 2^-2 | 0.1326 | 1.374 | 6.36, 0.79 | 0.1330, 0.00287; 1.69% | 6.54 | 0.94 | 6.56, 0.99 |
| 24 | 105 | 14 | 547 | 1.7511 | 1 | 2^-2 | 0.1358 | 1.506 | 6.40, 0.68 | 0.1396, 0.00157; 1.50% | 6.45 | 0.52 | 6.35, 0.51 |
    # ring's laws at 0 C: v1 0.3503 V beta 0.2312; alpha 0.7076 (band 0) 0.7594 (band 31); r 2.0009e-10 7.8203e-12 1.4617e-14 s; I0 1.9840 mA DAC step 216.4 nA; largest misfit at the points: f 0.000%, vr 0.028%
    # ring's laws at 105 C: v1 0.3251 V beta 0.2896; alpha 0.6329 (band 0) 0.6948 (band 31); r 1.8596e-10 6.8905e-12 1.8394e-14 s; I0 2.1316 mA DAC step 241.9 nA; largest misfit at the points: f 0.000%, vr 0.119%
    # pump and TDC at 0 C (vr 0.4156 V): DC 152.5, 185.2, 217.9, 250.6 uA (kp 0..3); charge slope 387.8 uA at kp 1 (2.094 x DC); Q0 0.420 fC at kp 1; tau 31.78 ps
    # pump and TDC at 105 C (vr 0.4114 V): DC 159.2, 194.1, 228.4, 263.7 uA (kp 0..3); charge slope 465.2 uA at kp 1 (2.397 x DC); Q0 1.449 fC at kp 1; tau 34.74 ps
    # fits: 867 s of CPU
    # behavioural runs: 251 s of CPU for 17 runs
    cpu_seconds = 1118.08

### tt

| N | temp C | band | code | Kc MHz/uA | kp | Ki | bp | zeta | equations: bw MHz, peaking dB | model run: fitted bp, bi; misfit | bw_mhz | peaking_db | spectrum read: bw, peaking |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 0 | 18 | 518 | 1.5522 | 2 | 2^-1 | 0.1601 | 1.282 | 7.92, 0.90 | 0.1639, 0.00406; 1.38% | 8.11 | 0.90 | 7.32, 1.01 |
| 16 | 105 | 21 | 370 | 1.3590 | 2 | 2^-1 | 0.1598 | 1.359 | 7.79, 0.82 | 0.1679, 0.00385; 1.12% | 8.24 | 0.83 | 7.86, 0.89 |
| 17 | 0 | 16 | 660 | 1.6206 | 2 | 2^-1 | 0.1574 | 1.270 | 7.79, 0.92 | 0.1568, 0.00366; 1.14% | 7.71 | 0.89 | 7.79, 1.03 |
| 17 | 105 | 19 | 577 | 1.4064 | 2 | 2^-1 | 0.1556 | 1.341 | 7.59, 0.83 | 0.1562, 0.00332; 1.09% | 7.61 | 0.82 | 7.10, 0.81 |
| 18 | 0 | 13 | 340 | 1.7610 | 2 | 2^-1 | 0.1615 | 1.287 | 7.97, 0.90 | 0.1643, 0.00372; 1.43% | 8.05 | 0.83 | 8.27, 0.77 |
| 18 | 105 | 16 | 347 | 1.5129 | 2 | 2^-1 | 0.1581 | 1.352 | 7.71, 0.82 | 0.1630, 0.00350; 1.06% | 7.94 | 0.80 | 7.50, 0.93 |
| 19 | 0 | 12 | 697 | 1.7915 | 2 | 2^-1 | 0.1556 | 1.263 | 7.70, 0.92 | 0.1550, 0.00360; 1.28% | 7.62 | 0.89 | 7.94, 0.99 |
| 19 | 105 | 14 | 382 | 1.5830 | 2 | 2^-1 | 0.1567 | 1.346 | 7.64, 0.83 | 0.1572, 0.00331; 1.11% | 7.64 | 0.81 | 7.68, 0.84 |
| 20 | 0 | 10 | 592 | 1.8981 | 2 | 2^-1 | 0.1567 | 1.268 | 7.75, 0.92 | 0.1583, 0.00352; 1.34% | 7.75 | 0.84 | 7.23, 0.94 |
| 20 | 105 | 12 | 340 | 1.6648 | 2 | 2^-1 | 0.1566 | 1.345 | 7.64, 0.83 | 0.1577, 0.00360; 1.12% | 7.75 | 0.87 | 7.18, 0.82 |
| 21 | 0 | 8 | 403 | 2.0228 | 2 | 2^-1 | 0.1590 | 1.277 | 7.86, 0.91 | 0.1631, 0.00406; 1.26% | 8.07 | 0.91 | 7.85, 0.88 |
| 21 | 105 | 11 | 644 | 1.6903 | 2 | 2^-1 | 0.1514 | 1.323 | 7.39, 0.85 | 0.1525, 0.00281; 0.99% | 7.32 | 0.74 | 7.62, 0.72 |
| 22 | 0 | 7 | 596 | 2.0753 | 1 | 2^-1 | 0.1324 | 1.074 | 6.78, 1.20 | 0.1351, 0.00353; 1.31% | 6.81 | 1.09 | 6.42, 1.24 |
| 22 | 105 | 9 | 466 | 1.7936 | 1 | 2^-1 | 0.1303 | 1.132 | 6.56, 1.10 | 0.1284, 0.00310; 1.09% | 6.42 | 1.06 | 7.02, 1.18 |
| 23 | 0 | 6 | 750 | 2.1337 | 1 | 2^-1 | 0.1302 | 1.065 | 6.66, 1.22 | 0.1310, 0.00355; 1.47% | 6.65 | 1.15 | 6.39, 1.27 |
| 23 | 105 | 8 | 675 | 1.8311 | 1 | 2^-1 | 0.1273 | 1.118 | 6.42, 1.12 | 0.1271, 0.00283; 1.14% | 6.28 | 1.00 | 6.49, 1.00 |
| 24 | 0 | 4 | 352 | 2.3062 | 1 | 2^-1 | 0.1348 | 1.084 | 6.89, 1.18 | 0.1333, 0.00365; 1.24% | 6.76 | 1.15 | 7.23, 1.11 |
| 24 | 105 | 6 | 360 | 1.9625 | 1 | 2^-1 | 0.1307 | 1.133 | 6.57, 1.10 | 0.1301, 0.00306; 1.04% | 6.48 | 1.03 | 6.38, 1.12 |
    # ring's laws at 0 C: v1 0.3701 V beta 0.2429; alpha 0.7198 (band 0) 0.7622 (band 31); r 2.2474e-10 9.7931e-12 1.5481e-14 s; I0 1.8208 mA DAC step 188.1 nA; largest misfit at the points: f 0.000%, vr 0.053%
    # ring's laws at 105 C: v1 0.3486 V beta 0.2982; alpha 0.6471 (band 0) 0.7013 (band 31); r 2.1068e-10 8.7272e-12 2.1234e-14 s; I0 1.9355 mA DAC step 207.4 nA; largest misfit at the points: f 0.000%, vr 0.179%
    # pump and TDC at 0 C (vr 0.4335 V): DC 140.5, 170.6, 200.7, 230.9 uA (kp 0..3); charge slope 350.8 uA at kp 1 (2.056 x DC); Q0 0.514 fC at kp 1; tau 37.39 ps
    # pump and TDC at 105 C (vr 0.4313 V): DC 145.4, 177.1, 208.4, 240.5 uA (kp 0..3); charge slope 399.7 uA at kp 1 (2.256 x DC); Q0 1.567 fC at kp 1; tau 40.80 ps
    # fits: 880 s of CPU
    # behavioural runs: 281 s of CPU for 18 runs
    cpu_seconds = 1161.59

## The deck by hand

model/idl_loop.cir holds the tt, N = 20, 0 C values of the tt run above as its defaults:
`make cosim vco && ngspice -b model/idl_loop.cir` from the project's root reached its end
(2.0 us, 500 cycles; it writes loop.dat in the working folder); 2026-12-21.

## The phase step for the loop bench (agree)

`idl_loopmodel.phase_step(corner, fit, design, e0, cycles)` runs the same deck from the loop
bench's fit (one band's laws linearised at its fitted point) and returns e per cycle;
`agree_pct(model_e, trans_e)` gives the row's figure. Run by hand once (tt header, a made-up fit
of band 10, code 366, 5.0 GHz, 1.93 mA, Kc 1.93 MHz/uA, 58 ohm, DAC step 193 nA; kp 1, Ki 2^-1,
tau 38.3 ps, bp 0.143; 2026-12-20): from e0 = +10 ps the first edges read 9.94, 8.52, 7.35, 5.96,
5.09 ps; from e0 = 0, 0.00 ps. The loop bench calls it since commit 7ee376b (doc/runs/loop-tt.md,
"Model against the runs").

## The merged design (second loop), all three corners

After the branches of the second loop were merged (the ring, DAC and bias resized for range, the
TDC's common mode, the divider's TSPC cell, the loop bench's rework), the CI run of d53faf9 stopped
the model bench at its start at every corner (it still called the loop bench's old `pump_nu` and
`pump_slope`; mended in eb3f89e, which takes the pump's slope and Q0 from `pump_charge`, with I0
on the node, and fits the ring's five points in one batched tuning call). Then, by hand:

    signoff sim signoff/inudriftlock.toml model --corner tt,ss,ff -j 3 --out build/main-model

(commit eb3f89e, 2026-12-21 02:24 to 02:38 UTC, on a machine also running four loop benches):

| corner | bw_mhz (18 values) | peaking_db (18 values) | jitter_ps (estimate) | cpu_seconds |
|---|---|---|---|---|
| tt | 5.76 to 8.44 | 0.67 to 1.23 | not estimated (the rows read ss) | 598 |
| ss | 5.53 to 7.90 | 0.53 to 1.08 | 13.90 (bias 13.46, iref 3.06, DAC 1.60, ring 0.45, TDC bits 0.21) | 737 |
| ff | 6.06 to 7.82 | 0.62 to 1.16 | not estimated | 595 |

Both rows met at every channel N = 16 to 24 and both temperature ends at every corner (model,
parameters fitted from schematic runs in the same bench run). The jitter row misses (13.9 ps against
5 ps): see the jitter budget's record and signoff/pending, `bias-noise`.

## The gate filters and the bench's cost (2026-12-21)

The bias's and DAC's gate filters (commit 2191eb4: 25 pF on I0's gate, vbd behind 100 kohm and
5 pF; doc/notes/jitter-bias-noise.md) and the bench's cost changes (commit 84a6322, section Cost
below), run one corner a process, at most two at a time, on a machine with a load of 6 to 8 on its
8 cores (so the CPU figures carry the load's slowing; the same deck's CPU moved by up to 30% from
run to run):

    signoff sim signoff/inudriftlock.toml model --corner ss --out build/h-model-ss     (2191eb4)
    signoff sim signoff/inudriftlock.toml model --corner ss --out build/h-model-ss2    (84a6322)
    signoff sim signoff/inudriftlock.toml model --corner tt --out build/h-model-tt2    (84a6322)
    signoff sim signoff/inudriftlock.toml model --corner ff --out build/h-model-ff2    (84a6322)
    signoff sim signoff/inudriftlock.toml model --corner ss --out build/h-model-ss3    (d89cc65)
    signoff sim signoff/inudriftlock.toml model --corner tt --out build/h-model-tt3    (d89cc65)
    signoff sim signoff/inudriftlock.toml model --corner ss --out build/h-model-ss4    (495ae20)
    signoff sim signoff/inudriftlock.toml model --corner tt --out build/h-model-tt4    (495ae20)
    signoff sim signoff/inudriftlock.toml model --corner ff --out build/h-model-ff4    (495ae20)

| corner, commit | bw_mhz (18 values) | peaking_db (18 values) | jitter_ps (estimate) | cpu_seconds: all (fits, behavioural runs, estimate) |
|---|---|---|---|---|
| ss, 8ac3925 (CI run, the record before) | 5.53 to 7.90 | 0.53 to 1.08 | 13.90 | 765 (358, 263, about 144) |
| ss, 2191eb4 (filters) | 5.74 to 7.79 | 0.55 to 1.12 | 1.440 | 759 (383, 252, about 124) |
| ss, 84a6322 (filters and cost) | 5.85 to 7.81 | 0.57 to 1.10 | 1.407 | 611 (253, 266, about 92) |
| tt, 8ac3925 (CI run) | 5.76 to 8.44 | 0.67 to 1.23 | not estimated | 617 (352, 264) |
| tt, 84a6322 | 5.85 to 8.36 | 0.57 to 1.33 | not estimated | 510 (244, 266) |
| ff, 8ac3925 (CI run) | 6.06 to 7.82 | 0.62 to 1.16 | not estimated | 601 (341, 260) |
| ff, 84a6322 | 6.15 to 8.46 | 0.58 to 1.08 | not estimated | 566 (294, 272) |
| ss, d89cc65 (the code's record) | 5.91 to 7.84 | 0.59 to 1.14 | 1.407 | 565 (279, 198, about 88) |
| tt, d89cc65 | 5.76 to 8.48 | 0.58 to 1.26 | not estimated | 495 (289, 206) |
| **ss, 495ae20 (the DAC's bits)** | 5.73 to 7.88 | 0.53 to 1.12 | 1.407 | 530 (289, 159, about 82) |
| **tt, 495ae20** | 5.81 to 8.34 | 0.57 to 1.33 | not estimated | 453 (299, 154) |
| **ff, 495ae20** | 6.05 to 8.34 | 0.61 to 1.10 | not estimated | 427 (281, 146) |

Both rows met at every channel N = 16 to 24 and both temperature ends at every corner in every
run (model, its parameters fitted from schematic runs in the same bench run); jitter met at ss
(doc/runs/jitter.md). Channel by channel against the CI run of 8ac3925: at ss the bandwidth moved
by -3.5% to +12.0% (mean +0.9%) and the peaking by -0.19 to +0.14 dB; at tt by -6.2% to +9.4%
(mean -0.1%) and -0.25 to +0.20 dB. The filters alone (ss, 2191eb4 against the CI run): -2.6% to
+6.1% and -0.17 to +0.14 dB. That is the fit's known scatter (the section "What the bench does": up
to about 10% in bandwidth from one numerical setting to the next), with no trend. At ff the design
itself moved: -11.4% to +18.4% (mean +2.9%) and -0.38 to +0.32 dB, because the pump's charge slope
at kp 1 came out 7.1% lower at 0 C and 2.7% lower at 105 C (392.5 and 442.5 uA against 422.5 and
455.0), so the design step took kp 2 in place of 1 for N = 16 to 21 (bp 0.15 to 0.16 against 0.13
to 0.15, the equations' bandwidth 7.3 to 7.9 MHz against 6.6 to 7.4), and the band search's band
moved by one at N = 16 and 24 at 105 C. The pump's fit moved at ss too: its slope 307.5 and
347.5 uA at 0 and 105 C (306.2 and 341.2 before), Q0 1.790 and 0.770 fC (1.675 and 0.795). The
pump's charge runs hold idl_bias's I0 on the measured node, and the pump's kicks on vbn reach I0's
branch through the iref node; that the slower gate, holding I0 steadier through them, is what
moved the slope is a reading, not checked by a run.

### Cost

Design review of the first loop, L7: at most 400 s of CPU a corner. **Not met**: 530 s at ss,
453 s at tt, 427 s at ff at 495ae20 (from 765, 617 and 601 in the CI run of 8ac3925). The
same work's CPU moved with the machine's load: the fits took 244 to 299 s at tt and 253 to 289 s
at ss in runs of the same code; with the fits at their lightest the bench would read about 400 s
at tt and 490 s at ss.

Where it goes (ss, 84a6322, wall times read from the run folder's files): the ring's fits 85 and
77 s at 0 and 105 C (bench/tune.py's `measure_many`: a short run for vr and one run a code); the
pump and TDC fits 56 and 35 s (bench/pump_fit.py: the pump's DC at four kp 1 to 2 s, tau 4 to 7 s,
the charge slope's three transients 7 to 20 s each); the 18 behavioural runs 10 to 17 s each
(N = 20 at 0 C: 161,703 time points; of the 145,346 written, 65% at the 20 ps largest step,
covering 94% of the time, the rest at the edges); the ISF transient 87 s; the 26 .noise decks about 6 s.

Changed (commit 84a6322), each checked against the run before on the same machine:
- The ring's fifth fit point at band 15, code 0 (was code 512): the tuning bench's `measure_many`
  runs one code a run plus a short first run a code for vr, so two codes in place of three make
  three runs a temperature in place of four, the first a third shorter. The ring's fits at ss:
  162 s of wall time in place of 293 s. The law is now exact at band 15, code 0; at band 15, code
  512 it moved by 0.16% in f (r at band 15, 4.6734e-10 s to 4.6810e-10 s at 0 C), and the
  channels' preset codes by up to about 11 (N = 24 at ss, 105 C: 457 to 468). The law's own error
  is larger elsewhere: the ISF run's transistor ring at the law's code for 6.0 GHz (band 2) runs
  at 6.0335 and 6.0351 GHz in the two runs, 0.56 and 0.59% fast.
- The ISF's largest step a fiftieth of the ring's cycle (was a hundredth): on the same deck (ss,
  band 2, code 457, the run of 2191eb4's own operating point) 73 s of CPU against 118 s, the
  estimate 1.401 ps against 1.440 (-2.7%), k_vr 0.896 against 0.929 Kc, the ring 0.06% slower,
  the largest kick error 0.00050 against 0.00055 rad/fC.
- The loop deck keeps only the four vectors it writes (`.save`): the same time points and the same
  figures to every printed digit; its CPU gain is within the machine's load noise (three pairs of
  runs: 11.3, 16.2, 14.1 s against 14.8, 16.4, 15.8 s).
- The ISF deck with only its five vectors kept: no gain (145 s against 118 s, the machine busier).
  Not taken.
- The loop deck's record of the code (commit d89cc65): a second expression of the ten bits' tanh
  steps (Bcode) gave way to the DAC's own current over ilsb (Vdacm and a CCVS), the same value. On
  the deck of ss, N = 20, 0 C: 9.7 and 9.6 s of CPU against 11.9 and 12.4 s, 161,482 time points
  against 161,703, 7.20 MHz and 1.07 dB against 7.26 and 1.08. The bench's behavioural runs: 198
  and 206 s (ss, tt) against 266.
- The DAC's bits (commit 495ae20): ten linear sources, 2^j ilsb at vdd from each bit's bridge,
  whose 10 ps ramp is now the bit's step, in place of one expression of ten tanh steps (0.02 V
  wide). On the same deck: 7.5 and 7.3 s against 11.5 and 11.5 s, 161,107 time points, 7.26 MHz
  and 1.05 dB. The bench's behavioural runs: 159 and 154 s (ss, tt). Against the runs of 84a6322
  channel by channel: bandwidth -2.1% to +3.3% and peaking -0.04 to +0.09 dB at ss, -3.5% to
  +3.3% and -0.08 to +0.03 dB at tt, -6.0% to +6.9% and -0.10 to +0.10 dB at ff.

Tried on the behavioural deck (ss, N = 20, 0 C, fitted by the bench's own functions; the bench's
setting gives 7.26 MHz, 1.08 dB, misfit 1.20%, 161,703 time points), not taken:

| setting | time points | bw MHz | peaking dB | misfit |
|---|---|---|---|---|
| largest step 10 ps | 254,541 | 7.45 | 1.08 | 1.17% |
| largest step 15 ps | 190,958 | 7.17 | 1.07 | 1.24% |
| largest step 30 ps | 125,406 | 7.04 | 1.13 | 1.61% |
| largest step 50 ps | 98,740 | 6.27 | 1.38 | 6.23% |
| largest step 100 ps | 77,876 | 4.60 | 1.60 | 14.55% |
| 50 ps with reltol 1e-4 | 173,581 | 7.17 | 1.12 | 1.07% |
| chgtol 1e-16 | 147,731 | 7.27 | 1.11 | 1.54% |
| gear (maxord 2), 20 ps / 50 ps | 182,280 / 125,235 | 7.34 / 7.50 | 1.01 / 1.02 | 1.20 / 1.26% |
| XSPICE's trtol kept at 3 / 7 (xtrtol; ngspice sets 1 with 'A' devices) | 138,257 / 115,042 | 4.91 / 3.38 | 1.85 / 1.57 | 6.5 / 21.9% |

10 to 20 ps scatter within the fit's known scatter; from 30 ps on the loop reads slower and the
fit worsens (a reading, not checked: the proportional path's charge, the pump's pulses into vr
whose 0.5 pF settles in tens of picoseconds, is integrated wrongly between the edges). So the
behavioural runs keep their 20 ps step. A profile of one run (perf, before the two deck changes):
63% in ngspice itself, 16% in libm (tanh's expm1 9%, pow 4%), 5% each in the C library, OpenMP's
runtime and the kernel, 2% in the XSPICE gates, 1% in the ring's OSDI model and 0.3% in the
integral filter's Verilator model; the two expressions removed above held 20 of the deck's 28 tanh. Linear
sources in place of the pump's and the TDC integrator's two linear expressions (Bpump, Bint): no
gain (6.7 and 6.6 s against 7.3 and 6.0 s) and the bandwidth 3% off on the same deck; not taken.

What remains is mostly outside the bench's own files: the ring's fits are the tuning bench's
`measure_many` (160 to 200 s a corner; that bench's own cost work is another part's), the pump and
TDC fits bench/pump_fit.py's (about 90 s; the loop bench's), the behavioural runs about 155 s, the
estimate about 80 s at ss. With the gate filters of commit 2191eb4 a code step's vr step moves
I0 by about 0.01% (10 mV through 20 fF onto 28.8 pF), so the tuning bench's one code a run and its
short first run for vr are no longer needed for I0's sake (doc/notes/bias-filter-start.md): a
finding for that bench, not tried here.

## The TDC's fitted gain and zero (2026-12-21)

The model bench fits the TDC at each temperature end (bench/tdc.py fit: the transistor TDC with the
loop's bias, ref and div drivers and loads, the PFD beside it, div from a source with the real
divider's high time; its bit density from the charge per cycle of each bit at e = 0 and -0.6, -0.2,
+0.2, +0.6 tau, each twice) and takes tau = 1/(2 gain) (the tau of E[2b - 1] = e/tau in the loop's
equations, the design's Ki and the deck's TDC) and the zero (the deck's integrator sums e - zero).
Before, it took tau from bench/pump_fit.py's delay path (mux, delay, mux less one mux, outside the
TDC), gain 1/(2 tau) and zero 0: that tau read 32.9 ps at tt, 0 C where the TDC's own gain gives
40.2 ps, so the loop's integral gain was taken about 20% too high.

    signoff sim signoff/inudriftlock.toml model --corner tt --out build/h-model-tt2   (e75e921, 10:20 to 10:34 UTC)
    signoff sim signoff/inudriftlock.toml model --corner ss --out build/h-model-ss2   (720ecae, 10:57 to 11:07 UTC)
    signoff sim signoff/inudriftlock.toml model --corner ff --out build/h-model-ff    (720ecae, 11:10 to 11:20 UTC)

One process each, beside one other of this session's and the other sessions' runs (a load of 6 to
8 on 8 cores). e75e921 and 720ecae differ in fit()'s second try at a 10 ps step (taken only after
a "timestep too small"; the tt fits ran at 50 ps). Every figure is from the **model** with its
blocks fitted from **schematic** runs in the same bench run.

| corner | TDC at 0 C: gain /ps (against 1/(2 tau)), tau, zero less the PFD's | TDC at 105 C | bw_mhz (18) | peaking_db (18) | jitter_ps | cpu_seconds: all (fits, of them the TDC's; behavioural runs) |
|---|---|---|---|---|---|---|
| tt | 0.01245 (-7.0%), 37.38 ps, -0.36 ps | 0.01185 (-4.6%), 40.25 ps, +0.15 ps | 5.84 to 8.18 | 0.22 to 1.10 | (rows at ss) | 610 (465, 181; 144) |
| ss | 0.01004 (-5.3%), 47.16 ps, -1.01 ps (10 ps step) | 0.00977 (-1.1%), 50.60 ps, -0.08 ps | 6.02 to 7.66 | 0.72 to 1.16 | 1.226 (estimate) | 560 (373, 157; 116) |
| ff | 0.01448 (-10.2%), 30.99 ps, -0.04 ps | 0.01414 (-6.2%), 33.16 ps, -0.46 ps | 6.12 to 8.44 | 0.59 to 1.21 | (rows at ss) | 571 (428, 156; 142) |

**Rows:** bandwidth (3 to 15 MHz) and peaking (at most 2 dB) met at every channel N = 16 to 24 and
both temperature ends at tt, ss and ff; jitter met at ss (1.226 ps against 5 ps, an estimate from
simulated sensitivities and device noise; the stretch's 4 ps too). The TDC's gain is within 7% of
1/(2 tau) and its zero within 1.1 ps of the PFD's at every corner and temperature end (the
review's 25% and 2 ps; the fit's own scatter is about 0.3 to 0.9 ps in zero, doc/runs/tdc.md).

**Against the CI run of a50a664** (channel by channel): at tt the bandwidth moved -7.9% to +6.0%
(mean -2.1%) and the peaking -0.48 to -0.08 dB, zeta 1.03 to 1.37 before and 1.14 to 1.49 now, the
same Ki at every channel; at ss -5.6% to +3.8% (mean -2.1%) and -0.31 to +0.36 dB, Ki one step
larger at N = 24 (both ends; the larger tau let it keep zeta >= 1), and jitter 1.226 ps against
1.420 ps; at ff -8.6% to +10.2% (mean +2.1%) and -0.38 to +0.61 dB, Ki one step larger at N = 17 to 21
(both ends), zeta 1.16 to 1.44 before and 1.07 to 1.35 now.

**CPU:** the TDC's two fits took 181 s (tt), 157 s (ss) and 156 s (ff), inside the 200 s a
corner aimed at; the bench took 610, 560 and 571 s against 385, 433 and 353 s in the CI run of
a50a664 (+225, +127 and +218 s: the TDC's fits and the machine's load, which moved the same
bench's other fits by tens of seconds before, section Cost).

## The circuit fault on the bandwidth row (2026-12-23)

The fault `pump_sized_by_dc` (tests/faults/pump_sized_by_dc.patch, a `[[fault]]` of the sign-off
configuration) sets the pump's unit in idl_pll to nu = 11, the unit that sizing the pump by its DC
current would give for the Ip that bp wants, where the pump is sized by its charge per cycle near
e = 0 (nu = 4). The model bench fits that pump and designs the loop from it, so the row it aims at
is the model's bandwidth. Runs by hand on a clean clone of 7c4a690, the patch applied to a copy,
`signoff sim signoff/inudriftlock.toml model --corner X`, against the same clone unpatched
(schematic fits, model runs; pump figures at 0 C / 105 C, DC at kp 0 to 3 and the charge slope at
kp 1):

| run | pump DC, uA | charge slope, uA | kp, Ki | bp (equations) | bandwidth, MHz | peaking, dB | cpu_seconds |
|---|---|---|---|---|---|---|---|
| tt | 140.1-230.1 / 155.5-255.2 | 315.0 / 385.0 | kp 2 or 1, Ki 2^-1 or 2^-2 | 0.122-0.157 | 5.70-8.13 | 0.19-1.24 | 238.8 |
| tt, fault | 385.2-632.8 / 427.7-701.9 | 1,522.5 / 2,286.3 | kp 0, Ki 1 | 0.484-0.653 | 26.99-44.39 | 0.00-0.37 | 238.4 |
| ss | 132.4-217.5 / 144.6-237.3 | 292.5 / 347.5 | kp 2 (1 at N = 23), Ki 2^-1 | 0.125-0.154 | 6.33-7.50 | 0.57-1.15 | 275.5 |
| ss, fault | 364.2-598.3 / 397.5-652.5 | 1,210.0 / 1,650.0 | kp 0, Ki 1 | 0.401-0.512 | 21.37-28.29 | 0.00-0.16 | 274.3 |
| ff | 147.6-242.5 / 165.3-271.1 | 352.5 / 437.5 | kp 1, Ki 2^-2 | 0.131-0.150 | 6.34-7.48 | 0.19-0.93 | 238.1 |
| ff, fault | 406.0-666.9 / 454.5-745.5 | 2,400.0 / 2,935.0 | kp 0, Ki 1 | 0.737-0.830 | 53.48-83.71 | 0.00-0.37 | 237.9 |

- Every patched run ended with its figures (misfit at most 3.4% of the step, the code settled
  before the steps), and the bandwidth row is missed at all three corners, at every channel and
  both temperature ends. Peaking is met, so the fault names the bandwidth row.
- The charge per cycle grows faster than the DC current with nu (2.7 to 5.3 times the DC current
  at nu = 11, 1.8 to 2.2 at nu = 4), so even kp = 00 leaves bp two to five times its target.
- Slips tried and not taken (the pump's fit by hand at tt): the UP side's degeneration written as
  114k for 11.4k starves UP and, through the replica, DN, but its bp near 0.05 makes the model's
  step fit miss its 5% bound (8.5% at N = 16, 0 C), so the bench stops without figures; 1.14k
  gave 1.5 times the charge slope, l = 20n on the UP sources 1.9 to 2.1 times, nu left at its
  default 8 about 2.5 times (bandwidth near 15 MHz, no sure miss).
- The fault reruns the model bench at each corner in CI: about 750 s of CPU.

## Not run, not done

- jitter: the hook (`jitter_hook`) calls model/idl_budget.py's `estimate(corner, params)` at the
  corner's own channel and temperature (the laws and fits interpolated linearly between 0 and 105
  C), at the slow corner only, where the jitter rows read it; run together since the merge (above).
- The TDC's fitted gain and zero: used since 2026-12-21 (the fit with div from a source; the
  TDC bench's sweep on the real divider is not what the model runs, doc/runs/tdc.md).
- No transistor check of Kc at a channel's own band and code beyond the five fitted points a
  temperature (the band-15 point is in the fit, not an independent check).
- The bench's CPU was 18 to 19.5 minutes a corner in the runs of the Results section; with the
  batched tuning call and the pump's charge fit, 595 to 737 s (above); at 84a6322 510 to 611 s,
  over the review's 400 s (section Cost, signoff/pending model-cost).
