# The measurements in one module: the benches' figures before and after

The benches' edge finding, ref and div pairing, settled-tail judge, spur, agreement figure and
3-sigma statistics are now one module, bench/measure.py, with tests in tests/ (`make unit`). Every
crossing interpolates as the loop bench did, and a sample exactly at the level counts as high. The
tuning, TDC, divider and jitter benches used to interpolate in another order, which can move an
edge by its last bit, and the divider bench (bench/channels.py) counted a sample at the level as
low.

We ran each changed bench once at tt on branch h-tests, and the model bench also at ss, where it
makes the jitter estimate whose ISF reads the ring's edges. Each bench's figures were compared, in
order, with the CI run of a2e9a14, whose figures for these benches are main's at a98dab4. No row
reads the divider bench or the TDC bench, so CI keeps no run of them: each was run from a copy of
a98dab4 and from the branch side by side. The commits after b01203e change only tests, notes, the
Makefile and the divider bench. Every figure is from the schematic, and the CPU and wall-time
figures are left out of the comparison.

| bench, point | commit | figures compared | differ | CPU (s), before / after |
|---|---|---|---|---|
| tune, tt 0 C | b01203e | 45 | 0 | 164 / 137 |
| tune, tt 105 C | b01203e | 45 | 0 | 163 / 130 |
| offset, tt | b01203e | 85 | 0 | 332 / 273 |
| match, tt | b01203e | 34 | 0 | 61 / 47 |
| model, tt | b01203e | 46 | 0 | 414 / 407 |
| model, ss (with the jitter estimate) | b01203e | 47 | 0 | 486 / 564 |
| loop, tt (run_loop split into LoopRun's steps) | b01203e | 53 | 0 | 1,425 / 1,523 |
| channels, tt (N = 20 and 23) | 83292c7 against a98dab4 | 7 | 0 | 222 / 218 |
| tdc, tt | 83292c7 against a98dab4 | none: both stopped at cal16 | | |
| tdc, ss | 1f44830 against a98dab4 | N = 16's cycle table (tdc_16.csv): the same byte for byte; both stopped at N = 24's fit | | 379 / 425 at N = 16 |

Each run was `signoff sim signoff/inudriftlock.toml BENCH --corner CORNER --out build/chk_BENCH`
on 2026-12-22, two ngspice runs at a time on a shared machine, so the CPU figures compare loosely.
The logs of the model, offset, loop and divider benches are the same line for line, lines with
CPU or wall time aside. The loop bench's settle.csv and agree.csv are the same byte for byte. The
TDC bench stopped at tt at its first calibration run in both trees with the same log, and at ss,
after N = 16, at N = 24's fit ("too few cycles of each bit inside tau to fit the charges", 5 with
0 and 1 with 1) in both trees (doc/notes/tdc-bench-stops.md). The jitter_budget bench was not run, since no row reads it, but
the model bench at ss makes the same estimate.

The first tuning run (at a6c3592) stopped after its first sweep run: the module, imported as
`measure`, was hidden by the bench's own function of that name (doc/notes/tdc-fit-missing-edge.md,
section Also met). It was mended in 55b70e2 before the runs above.
