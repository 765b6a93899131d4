# rtl: the drift-rate path learnt the acquisition's slew and held the loop in a cycle

**Seen.** The first cold starts with the whole logic in the model's loop (bench start, tt, 25 C,
model/idl_loop_ctrl.cir with idl_ctrl in d_cosim; by hand on the bench's own deck). At N = 16 and
20 the loop locked about 2,050 cycles after the search. At N = 24 it never locked: from the start
code 485 the integral code swung between about 400 and 584 with a period near 2,000 cycles, and e
between about -200 and +280 ps, far past tau (42 ps), for the 4,400 cycles the run had left. The
count stayed right, so no lol and no new search: the loop would have run on like that.

**Cause.** With the drift-rate path off (CTRL = 0b0111, the same deck) the loop locked at cycle
159,972 with the code inside 453 to 497. So the rate path kept the cycle going. While the loop
slews after its start the TDC is saturated and the Ki path moves by Ki every edge; the rate path
took that motion for a drift (r += M/1024 a block, M up to 256 codes), and the rate it learnt
carried the code past the lock point into the next slew, a limit cycle of the three integrators.
At N = 20 and 16 the first slew was short enough that the blocks it touched were skipped as the
first block after reset.

**Fix.** A block is not used when the TDC's bit held one value for 64 edges in a row, the lock
detector's own test of a saturated run (rtl/idl_integral.sv: a 6-bit run counter, 7 flops). A
steady drift of the specification's ramp keeps the density near 1/2 once r is learnt, and near
0.54 before, so its runs stay short; a slew is skipped. With the change the same N = 24 deck locked
at cycle 159,972, the code then 482 to 483 and e within -1.0 to +0.7 ps. Logic bench: 0 failures,
calibration failure flagged.
