# Mismatch bench: operating points that fell back to gmin stepping

**Seen.** The first form of bench `match` ran every state of the currents (the DAC's codes and the
pump's switch states) as an operating point of one circuit, with the code and the pump's inputs
changed by `alter` and the nominal operating point at code 0 as `.nodeset`. About two thirds of
the operating points fell back to dynamic gmin stepping, 700 to 830 Newton iterations each (about
1 ms an iteration for the 109 devices): about 9 s of CPU a case, near 300 s a corner. A DC sweep
over a state index (each state starting from the last one's solution) was worse: at code 1 to 2,
826 iterations, and 14,000 for the nominal case's 22 states. Looser tolerances (abstol 1e-10,
vntol 1e-5), a larger itl1 or itl2, rshunt from 1e12 to 1e9 ohm, source stepping alone: none cut
the count.

**Cause.** The states differ in which inverters have flipped: the DAC's own bit inverters and the
copies of the PFD's output stage that drive the pump. From a guess with an inverter at the wrong
rail, Newton's method on these devices wanders (a bit turning off cost the most; turning one on
took about 15 iterations). The mismatch itself is not the problem: from the state's own nominal
operating point, every seed of the state at code 8 converged in 6 or 7 iterations.

**Fix** (bench/match.py). Each state is a circuit of its own in the same ngspice process
(`source`, then `setcirc`), with the state's own nominal operating point from a first run as
`.nodeset`. Each case sets its draws in every circuit and runs one operating point there. The bench
checks that every point was run on its own circuit (the circuit's title after `setcirc`) and that
none is missing. Cost at 8f09cf2: 54, 70 and 91 s of CPU at tt, ss and ff for the whole bench
(doc/runs/match.md), of which about 12 s is the first run's 22 operating points from no guess
(measured on a three-case trial at tt).
