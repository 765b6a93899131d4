# Loop bench: the transistor ring slows for six cycles after its start, and the transistor run starts codes from lock

**Seen.** The closed transistor run at ss of the last CI run (commit a50a664, loop bench, code 400)
held e at 17.9 to 19.1 ps for all ten cycles where the model fell from 18.8 to 5.1 ps (68.0%).
Rerun by hand from that run's deck (2026-12-21, the same deck with the divider's nodes, vbp, vbn,
vb0, vint and the code written out), and the same deck with pen and the logic's reset held low
(code 400 held, 12 cycles), the ring's frequency from clk_out's edges, each reference cycle:

| cycle | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|
| loop open, code 400 (ppm from N x fref) | -281 | -336 | -352 | -376 | -397 | -420 | -415 | -413 | -410 |
| closed run, between pulses (0.3 to 0.95 of the cycle) | -352 | -405 | -513 | -449 | -466 | -472 | -475 | -407 | -473 |
| closed run, code | 399 | 399 | 398 | 399 | 399 | 399 | 399 | 400 | 399 |

vbp, vbn and I0's gate vb0 held within 1 uV in both runs; vr fell 39 uV in the open run. So the
ring between the pump's pulses runs as the open ring at the same code (-410 ppm at 400, about 82
ppm a code less at 399), and the open ring itself slows by 130 ppm (1.6 codes) from the second
cycle to the seventh, then holds. The bench's open-loop run (3.5 cycles, at the fitted code 389)
measured -998 ppm over its last divided cycle, inside that drift.

**Cause.** The band bank's off capacitors. Each band capacitor's bottom plate sits on its NMOS
switch; with the switch off the plate is held only by leakage, so the operating point leaves it
at whatever the solver finds with the ring held still (o1 low). Written out in the open run at
ss (band 2, bits 0, 2, 3, 4 off): the plates on o1 and o3 started at 225 to 227 mV and fell by
about 3.3 mV a cycle; those on o2 (high in the operating point) started at 68 to 73 mV and rose
to 143 to 148 mV by the fifth cycle. Their junction capacitance in series with the band
capacitors moves the ring's load as they creep. In silicon this happens once, after power-up,
and the integral path takes it; in the loop bench it was inside the compared cycles (the PFD was
enabled after two), and the model was given the open-loop run's frequency from inside it.
Two more parts of the same start code error: the bench's open-loop run is at the fitted code
(389 at ss) and the transistor run at the settled code (400), moved by the tuning deck's step
(Kc x DAC step, 82 ppm a code at ss), where idl_pll's ring moved 71 ppm a code between those
two runs' second cycles; and the settled code comes from the behavioural ring, fitted to the
open-loop run's frequency. Together the transistor run started about five codes below its lock:
e = 18 ps is where the pump's pulses make up 400 to 480 ppm a cycle.

**Fix (loop bench, model/idl_model.py).** The PFD and the logic start after 7 open cycles
(PRE_CYCLES, was 2), past the drift; the transistor run measures its own ring's frequency over
its last open cycle (figure `trans_open_ppm`, its change from the cycle before
`trans_open_drift_ppm`, and the start code's distance from lock `trans_standing_codes`), and the
model compared with it starts from that frequency at that code (it had the open-loop run's
frequency at the fitted code moved by Kc x DAC step). The run is then the loop's answer to a
phase step from a ring a stated few codes off lock, the same for run and model. Cost: five
transistor cycles more a corner (about 53 s of CPU each at ss in the CI run). Not made: an
operating point that holds the off plates at their running level (it would depend on corner and
band), and a start code from the transistor ring's own lock (a second open-loop run at the
settled code).

**Since (attempt 5 at agree, doc/runs/loop-agree.md).** With the fix the ring moved 2 ppm (ss),
11 ppm (tt) and 23 ppm (ff) between its last two open cycles, and the transistor runs started
-0.31 (tt), +2.53 (ss) and +0.93 (ff) codes from their ring's lock. The level the ring holds after
the drift depends on where the operating point left the plates: at ss, code 400, it was -280 ppm
in the loop bench's run and -410 ppm in the by-hand rerun of the CI deck (its divider started
otherwise), about 1.5 codes apart; hence the model takes the run's own level.

**Since (the CI budget, 2026-12-21).** The off plates' start was traced in a deck of the ring, bias,
DAC and buffer alone (tt, band 2, code 512, 32 ns, by hand). The operating point leaves every off
plate at VSS, with o1 held low, o2 at vr and o3 low. Once the ring runs, an off plate settles where
its low point sits near VSS, since the off switch conducts when the plate goes below it: about
0.22 V at tt. The plates of o1 and o3 start there, because their node was low when they were left
at VSS. The plates of o2 start about vr below it and creep up (38, 81, 95 ... 124 mV over eight
cycles), and the ring fell by 294 ppm from its second cycle to its eighth. With o2's off plates set
at vr in the operating point (`.ic`, the level of their node), they started at 229 mV and held
within 6 mV, and the ring held within 1 ppm from its second cycle on. So the transistor run now
sets every off plate at its node's level in the operating point (bench/loop_decks.py,
RING_PLATES) and starts the PFD after 2 open cycles again. The open-loop run keeps its start
unchanged, so that the behavioural ring's fit does not move. In the loop bench (commit af8f09d,
doc/runs/ci-cost.md) the ring still sped up through its first two cycles, about 370 ppm (tt) and
750 ppm (ss) within the second, as the open-loop run's ring does: that part is the ring's start,
not the plates. In silicon the plates still start at VSS; the circuit pull on each off plate was
not made.
