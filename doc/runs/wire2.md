<!-- make wire2: written by bench/wire2.py from the runs it names -->
# Doubled wire loads

Every local net of every block and of every deck a bench writes carries twice the corner's
wire load in the variant wires = 2x of the sign-off configuration. We run every bench at every
corner in it and set each row's figure beside the figure of a run with the wire loads as
estimated. The margin is the distance to the nearer limit, positive when met, and where a row
has several figures at one place (bandwidth and peaking at every channel and temperature end)
the one nearest its limit is shown. Figures come from the schematic or the model as the row
says (the specification's rows).

## Runs

- 1x: /tmp/ciC/main/build/signoff/inudriftlock, commit 2f1c08e, started 2026-12-22 06:09 UTC, 10,216 s of bench CPU (1 bench logs printed no cpu_seconds).
- 2x: /tmp/w2/main/build/wire2, commit dbf7c5c, started 2026-12-22 05:42 UTC, 11,263 s of bench CPU, `make wire2` (`signoff run signoff/inudriftlock.toml -D wires=2x --only spec,goals`).
- Written by bench/wire2.py on 2026-12-22 07:02 UTC.

## Summary

- Missed at 2x: agree at tt (46.04, margin -26.04, missed at 1x too), agree at ff (47.15, margin -27.15, missed at 1x too).
- Largest margin loss: agree at ss, margin 4.595 at 1x and 1.501 at 2x (67% of it).
- Of the 13 files both runs read (the hashes in their reports), none differs. Only the 1x run read bench/wires_1x.sp, tests/faults/rewrite_unmasked.patch. Only the 2x run read bench/wires_2x.sp.

## Every row

| row | where | limit | 1x | margin 1x | 2x | margin 2x | change | at 2x |
|---|---|---|---|---|---|---|---|---|
| fmin | tt temp=0 | <= 4 GHz | 2.54 | 1.46 | 2.54 | 1.46 | 0.0002 | met |
| fmin | tt temp=105 | <= 4 GHz | 2.74 | 1.26 | 2.74 | 1.26 | 0.0002 | met |
| fmin | ss temp=0 | <= 4 GHz | 2.045 | 1.955 | 2.045 | 1.955 | 0.0001 | met |
| fmin | ss temp=105 | <= 4 GHz | 2.171 | 1.829 | 2.171 | 1.829 | 0.0001 | met |
| fmin | ff temp=0 | <= 4 GHz | 3.139 | 0.861 | 3.139 | 0.8614 | 0.0004 | met |
| fmin | ff temp=105 | <= 4 GHz | 3.422 | 0.5782 | 3.422 | 0.5784 | 0.0002 | met |
| fmax | tt temp=0 | >= 6 GHz | 8.1 | 2.1 | 8.068 | 2.068 | -0.0319 | met |
| fmax | tt temp=105 | >= 6 GHz | 8.374 | 2.374 | 8.341 | 2.341 | -0.0324 | met |
| fmax | ss temp=0 | >= 6 GHz | 6.941 | 0.941 | 6.91 | 0.9104 | -0.0306 | met |
| fmax | ss temp=105 | >= 6 GHz | 7.07 | 1.07 | 7.04 | 1.04 | -0.0302 | met |
| fmax | ff temp=0 | >= 6 GHz | 9.243 | 3.243 | 9.211 | 3.211 | -0.0322 | met |
| fmax | ff temp=105 | >= 6 GHz | 9.638 | 3.638 | 9.606 | 3.606 | -0.0315 | met |
| band_overlap | tt temp=0 | >= 15 % | 45.28 | 30.28 | 46.3 | 31.3 | 1.02 | met |
| band_overlap | tt temp=105 | >= 15 % | 42.74 | 27.74 | 43.9 | 28.9 | 1.16 | met |
| band_overlap | ss temp=0 | >= 15 % | 38.14 | 23.14 | 39.21 | 24.21 | 1.07 | met |
| band_overlap | ss temp=105 | >= 15 % | 34.92 | 19.92 | 36.08 | 21.08 | 1.16 | met |
| band_overlap | ff temp=0 | >= 15 % | 52.69 | 37.69 | 53.43 | 38.43 | 0.74 | met |
| band_overlap | ff temp=105 | >= 15 % | 50.55 | 35.55 | 51.34 | 36.34 | 0.79 | met |
| static_error | tt | <= 10 ps | 0.1863 | 9.814 | 0.08955 | 9.91 | 0.09677 | met |
| static_error | ss | <= 10 ps | 0.5486 | 9.451 | 1.081 | 8.919 | -0.5327 | met |
| static_error | ff | <= 10 ps | 0.7833 | 9.217 | 0.4667 | 9.533 | 0.3166 | met |
| offset_3sigma | tt | <= 10 ps | 3.035 | 6.965 | 4.064 | 5.936 | -1.029 | met |
| offset_3sigma | ss | <= 10 ps | 4.781 | 5.219 | 6.403 | 3.597 | -1.622 | met |
| offset_3sigma | ff | <= 10 ps | 2.218 | 7.782 | 2.927 | 7.073 | -0.709 | met |
| ref_spur | tt | <= -35 dBc | -47.98 | 12.98 | -48.52 | 13.52 | 0.5352 | met |
| ref_spur | ss | <= -35 dBc | -45.77 | 10.77 | -45.95 | 10.95 | 0.1793 | met |
| ref_spur | ff | <= -35 dBc | -52.1 | 17.1 | -49.99 | 14.99 | -2.108 | met |
| power | tt | <= 30 mW | 1.891 | 28.11 | 1.899 | 28.1 | -0.0081 | met |
| lock_tt | tt | >= 1 | 1 | 0 | 1 | 0 | 0 | met |
| lock | tt | >= 1 | 1 | 0 | 1 | 0 | 0 | met |
| lock | ss | >= 1 | 1 | 0 | 1 | 0 | 0 | met |
| lock | ff | >= 1 | 1 | 0 | 1 | 0 | 0 | met |
| agree | tt | <= 20 % | 44.96 | -24.96 | 46.04 | -26.04 | -1.081 | missed |
| agree | ss | <= 20 % | 15.4 | 4.595 | 18.5 | 1.501 | -3.094 | met |
| agree | ff | <= 20 % | 49.77 | -29.77 | 47.15 | -27.15 | 2.625 | missed |
| bandwidth | tt | >= 3, <= 15 MHz | 5.704 | 2.704 | 6.681 | 3.681 | 0.9764 | met |
| bandwidth | ss | >= 3, <= 15 MHz | 6.328 | 3.328 | 6.403 | 3.403 | 0.07506 | met |
| bandwidth | ff | >= 3, <= 15 MHz | 6.343 | 3.343 | 5.882 | 2.882 | -0.4611 | met |
| peaking | tt | <= 2 dB | 1.239 | 0.7605 | 1.119 | 0.8812 | 0.1207 | met |
| peaking | ss | <= 2 dB | 1.154 | 0.8465 | 1.322 | 0.6783 | -0.1682 | met |
| peaking | ff | <= 2 dB | 0.9255 | 1.074 | 1.176 | 0.8239 | -0.2506 | met |
| jitter | ss | <= 5 ps | 1.125 | 3.875 | 1.254 | 3.746 | -0.1283 | met |
| jitter_stretch | ss | <= 4 ps | 1.125 | 2.875 | 1.254 | 2.746 | -0.1283 | met (stretch) |
| logic_bench | tt | <= 0 | 0 | 0 | 0 | 0 | 0 | met |
| logic_calfail | tt | >= 1 | 1 | 0 | 1 | 0 | 0 | met |
| reset_unknowns | tt | <= 0 | 0 | 0 | 0 | 0 | 0 | met |
| match_i0 | tt | <= 10 % | 5.53 | 4.47 | 5.53 | 4.47 | 0 | met |
| match_i0 | ss | <= 10 % | 4.09 | 5.91 | 4.09 | 5.91 | 0 | met |
| match_i0 | ff | <= 10 % | 6.44 | 3.56 | 6.44 | 3.56 | 0 | met |
| match_ip | tt | <= 10 % | 3.67 | 6.33 | 3.67 | 6.33 | 0 | met |
| match_ip | ss | <= 10 % | 2.78 | 7.22 | 2.78 | 7.22 | 0 | met |
| match_ip | ff | <= 10 % | 4.29 | 5.71 | 4.29 | 5.71 | 0 | met |
| match_updn | tt | <= 5 % of Ip | 2.67 | 2.33 | 2.67 | 2.33 | 0 | met |
| match_updn | ss | <= 5 % of Ip | 2.05 | 2.95 | 2.05 | 2.95 | 0 | met |
| match_updn | ff | <= 5 % of Ip | 3.13 | 1.87 | 3.13 | 1.87 | 0 | met |
| match_dnl | tt | <= 4 LSB | 1.792 | 2.208 | 1.792 | 2.208 | 0 | met |
| match_dnl | ss | <= 4 LSB | 1.386 | 2.614 | 1.386 | 2.614 | 0 | met |
| match_dnl | ff | <= 4 LSB | 2.005 | 1.995 | 2.005 | 1.995 | 0 | met |
| static_phase_error_ps | goal | <= 10 | 5.564 | 4.436 | 7.484 | 2.516 | -1.92 | met |
<!-- /make wire2 -->

## Reading

- Every row measured at 2x is met but agree at tt and ff, which misses at both loads
  (signoff/pending). The loop locks at every corner in both runs.
- The largest loss of margin is agree at ss (15.4% at 1x, 18.5% at 2x, limit 20%). Of the rows met
  at both loads, the TDC's offset at ss loses the most (4.78 to 6.40 ps, margin 5.22 to 3.60 ps),
  and with it the goal static_phase_error_ps (5.56 to 7.48 ps, margin 4.44 to 2.52 ps): the timing
  path's delays, and so the seeds' spread, grow with the wire load (doc/notes/tdc-gate-wire2.md).
- Static error and spur move by at most 0.53 ps and 2.1 dB, and the
  power by 0.4%.
- Range and overlap barely move: fmax falls 0.3 to 0.4%, fmin not at all, and the overlap rises by
  up to 1.2 points, since the band bank's switched capacitors load the same nodes as the wires.
- Bandwidth and peaking move with the fitted gains (the least bandwidth 5.88 MHz at ff, the most
  peaking 1.32 dB at ss), inside 3 to 15 MHz and 2 dB. Jitter at ss, an estimate from sensitivities
  and device noise, rises from 1.13 to 1.25 ps.
- The match rows are operating-point figures and do not move.
- The runs' CPU figures are high because both shared the machine with the logic's flow and with
  each other (the tuning bench took 273 to 341 s a point in the 1x run against 148 to 180 s at
  ae9eade, with the same figures).

## Earlier runs of make wire2

Both ran `signoff run signoff/inudriftlock.toml -D wires=2x -j 6 --only spec,goals` on a clean
clone (5 and 6 cores of 8, with runs of the logic's flow beside them), schematic and model, compared here
with the CI run of ae9eade (wire loads as estimated). Their folders are not kept in the project.

### First run: commit 3fb5fb3 (2026-12-22, 04:03 to 04:50 UTC)

9,962 s of bench CPU. SIGNOFF FAIL:
- offset_3sigma at ss 10.65 ps, over the row's 10 ps (tt 6.74, ff 4.16 ps; 7.32 / 4.73 / 3.22 ps
  at 1x). Mended by sizing the TDC's timing path for the threshold law
  (doc/notes/tdc-gate-wire2.md, 42d0b10).
- The loop bench's closed-loop transistor run at tt stopped with "timestep too small" at 32.38 ns,
  so the bench exited 1 there and signoff gave the loop's rows no figure (no row at any corner in
  values.csv). At ss and ff the bench locked: static error 1.05 / 0.92 ps, spur -45.98 / -49.29 dBc,
  agree 15.9 / 52.4%, power 1.75 / 2.06 mW, from the benches' logs.
- Every other row was met. The tuning rows moved by under 0.4%: fmax 0.3 to 0.4% lower, fmin
  unchanged, the least overlap 1.1 points higher (36.08% at ss 105 C). Bandwidth 5.77 to 8.36 MHz
  and peaking at most 1.28 dB over every channel and temperature end; jitter at ss 1.29 ps (an
  estimate, 1.13 ps at 1x). The match rows are DC figures and did not move.

### Second run: commit 42d0b10 (2026-12-22, 04:54 to 05:26 UTC)

The TDC's timing path at its new size. 8,838 s of bench CPU. SIGNOFF FAIL:
- offset_3sigma 4.06 / 6.40 / 2.93 ps at tt / ss / ff, met.
- The transistor run at tt stopped again, at 28.39 ns (doc/notes/loop-tt-trans-timestep.md, mended
  in dbf7c5c). At ss the bench locked: static error 1.08 ps, spur -45.95 dBc, agree 18.5%, power
  1.75 mW. The ff transistor run was stopped by a kill meant for another
  ngspice process of the same deck name (exit -15), so ff has no loop figures from this run.
- Every other row was met: bandwidth 5.88 to 8.34 MHz, peaking at most 1.32 dB, jitter at ss
  1.25 ps (an estimate).
