<!-- make wire2: written by bench/wire2.py from the runs it names -->
<!-- /make wire2 -->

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
