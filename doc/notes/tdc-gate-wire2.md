# TDC: the 3-sigma offset misses 10 ps at ss with doubled wire loads

**Seen.** In the first run of `make wire2` (every local net's wire load doubled, commit 3fb5fb3,
2026-12-22 from 04:08 UTC, schematic) the offset bench gave offset_3sigma_ps = 10.65 ps at ss,
over the row's 10 ps, and 6.74 / 4.16 ps at tt / ff. With the loads as estimated the same bench
gives 7.32 / 4.73 / 3.22 ps at ss / tt / ff (CI run of ae9eade). At ss the seeds' sigma grew from
2.16 to 3.02 ps, and tau at the gate's inputs from 48.9 to 66.0 ps. The goal (static error plus
offset, at most 10 ps) would fail with it.

**Cause.** What is left of the offset after the TDC pump was made equal by construction comes
mostly from the timing path, the gate and the muxes (about 80% of the variance at ss, the trials
in doc/runs/offset.md). An edge's delay moves with a device's threshold as the net's capacitance
over the device's current, and the gate's arming latches and timing NORs were minimum devices
(1 and 2 fins, sigma 27 and 19 mV) on nets whose wire load is about their gate load. Doubling the
wire loads raised the bench's per-device sensitivities by 1.3 to 1.4 times (for example the arming
latch's Nn2mb from -1.42 to -1.96 ps a sigma at ss) and every delay with them, tau included.

**Fix.** Size the timing path for the threshold law: every device of idl_tdc_gate twice its first
size but the reset's delay stages (whose delay is wanted), the data path of idl_mux2 twice its
first size (its select inverter is static), and the delay's second stage 2 fins, as it drives
three of those mux inputs. Offset bench at ss, 30 seeds, on copies of the tree at 5fa8927 and
9c2e471 (the same cells) with these cells changed (2026-12-22, 04:15 to 04:52 UTC):

| cells | offset_3sigma_ps 1x | 2x | sigma 1x / 2x | tau at the gate 1x / 2x |
|---|---:|---:|---:|---:|
| as before (CI run of ae9eade; make wire2 at 3fb5fb3) | 7.32 | 10.65 | 2.16 / 3.02 ps | 48.9 / 66.0 ps |
| gate twice its size | | 8.44 | - / 2.35 ps | - / 66.3 ps |
| gate and mux data path twice their size | 5.60 | 7.55 | 1.51 / 1.96 ps | 54.1 / 68.6 ps |
| the same and the delay's stage 2 at 2 fins (taken) | 4.78 | 6.40 | 1.32 / 1.69 ps | 45.9 / 58.2 ps |

The larger muxes load the delay element's output, so tau grew by 5 ps until its second stage was
doubled too; with it tau at ss is 3 ps below its old value. The TDC's inputs ref and div now drive
mux data inputs of twice the gate area. The other corners and every other row are in the CI run
and the run of `make wire2` at the commit that makes this change (doc/runs/ci.md,
doc/runs/wire2.md).
