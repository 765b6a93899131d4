# Agree: the transistor run's ring is not at rest when its ten cycles begin

**Seen.** In the loop bench's transistor run at tt (idl_pll on transistors from code 359 with div
placed +20 ps, the PFD enabled after two cycles; a finished run of 2026-12-21, read again by hand)
the ring's frequency, from clk_out's edges each reference cycle, was 4.9794 GHz in the first
cycle, 4.9947 GHz in the second and then rose through every compared cycle: 5.0010, 5.0022,
5.0036, 5.0044, 5.0054, 5.0059, 5.0064, 5.0068 GHz, while the integral code fell from 359 to 354
(the TDC's bit held at 0, the note on the TDC's gate at the start) and vbp stayed within 0.03 mV
(a rerun of the same deck that recorded them). e fell from +29.5 ps by 1.2, 2.3, 3.0, 4.0, 4.4,
5.2, 5.5, 5.8 and 5.5 ps a cycle, through 0 at cycle 8 to -7.4 ps; the model from the same start
(its ring at the transistor ring's open-loop frequency at the fitted code, -48.73 MHz, moved by
Kc x DAC step to code 359: -2.7 MHz) fell by 2.6 to 1.3 ps a cycle to +11.5 ps: 64.1% of e0.

**Cause.** Not separated. With the code falling, a ring that speeds up by about 6 MHz over ten
cycles while e is still positive is not the loop's response: the ring's own start (one stage
node held low at the operating point, then two cycles before the PFD) has not settled, and the
open-loop run that the model's frequency comes from (3.5 cycles from the same start) measured its
last divided cycle inside the same transient. The proportional path's average current at
e = +29.5 ps (UP 49.5 ps less DN 15.2 ps a cycle, about 3.6 uA, 7 MHz) is a second part that the
model has as bp x e; which part is which is not separated in ten cycles.

**Fix.** Open, in the loop bench's transistor deck and its open-loop run (bench/loop_decks.py,
model/idl_model.py's PRE_CYCLES and TRANS_OPEN_CYCLES, not the comparison's): enough cycles before
the PFD is enabled for the ring's frequency to stop moving (to be measured: clk_out's frequency
each cycle with the loop open, until it moves less than the DAC's step), and the open-loop
frequency read there. Each cycle costs about 76 s of CPU at tt.

**Cause found since (branch h-loop, 2026-12-21).** The ring held still by `.ic v(xpll.o1)=0`
pulled vr about 60 mV below its running value in the operating point, and the DAC started at
code 0 there; both steps reached I0's gate vb0 through its source's gate-drain capacitance and
relaxed through the 100 kohm filter for hundreds of ns (doc/notes/loop-dac-start.md). With vr and
the DAC set in the operating point the open-loop ring at tt ran 4.9757, 4.9963 and 4.9968 GHz in
its three cycles (commit 97d0f81): about 1 code of drift from the second cycle to the third, where
it had been 6 MHz over ten. The transistor run's e still falls more slowly than the model's
(doc/runs/loop-tt.md, attempt 3): the ring answers the pump's pulses with less than the model.
