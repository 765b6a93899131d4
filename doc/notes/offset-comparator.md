# StrongARM: an offset of 18 mV sigma left out of the TDC's zero

**Seen.** The design review of the second loop (M4) measured idl_strongarm alone at 19.1 mV sigma,
while the offset bench forced the TDC's bit and left the comparator out. Its comment said that a
static offset does not move a first-order delta-sigma loop's density, so its 4-fin pair was sized
for speed. With the comparator closing the loop in the offset bench (dcc83d8, the cells of fee85a5),
the 3-sigma zero rose from 5.19 / 8.17 / 3.95 ps to 5.65 / 9.15 / 4.27 ps at tt / ss / ff, and at
ss the goal static_phase_error_ps came to about 9.7 ps of its 10 (doc/runs/offset.md).

**Cause.** The density is 1/2 wherever the loop holds vint, but the loop holds it at vcm plus the
comparator's offset, and there the integrator's leak to vcm (10 Mohm) and its sources' drain
voltages differ from the balanced case. Seed by seed at tt, the zero with the comparator less the
zero with the forced bit follows vint's hold level with r = 0.94: about 0.04 ps a mV on average,
+2.5 ps at +36 mV and -1.1 ps at -41 mV (the UP side is steeper). The comparator's own spread
(scratch runs, below) is mostly its input pair: 4 fins at l = 20n is 13.5 mV a device.

Scratch runs (the cell alone, not committed: 1 GHz clock with 20 ps edges, inn at 0.35 V, inp ramped
1 mV a cycle, the decision read 450 ps after each rising clock edge; delvtrand by the project's law
over the cell's devices, seed k from default_rng(20261220 + k); trap, chgtol 1e-17, 10 ps largest
step; 2026-12-21, 19:07 to 19:37 UTC; schematic). Offsets are on a 1 mV grid.

| cell | corner | seeds that ran | mean | sigma | range |
|---|---|---:|---:|---:|---:|
| fee85a5 (pair 4 fins, l = 20n) | tt | 30 of 30 | +2.0 mV | 18.0 mV | -35.5 to +42.5 mV |
| fee85a5, draws on every device but the pair | tt | 29 of 30 (seed 30 made no decision change inside +-30 mV) | -0.6 mV | 4.6 mV | -8.5 to +9.5 mV |
| pair 8 fins at l = 40n only | tt | 30 of 30 | +0.8 mV | 9.5 mV | -16.5 to +22.5 mV |
| f025228 (pair 8 fins at l = 40n, cross-coupled pairs 4 fins, precharge 2 fins) | tt | 30 of 30 | +0.8 mV | 9.2 mV | -17.5 to +21.5 mV |
| f025228 | ss | 30 of 30 | +0.6 mV | 9.4 mV | -16.5 to +22.5 mV |

The nominal cell decides at -0.5 mV (the grid's step) in every row.

Speed, kick and precharge at ss (scratch, the clock through two 2-fin inverters, low for 150 ps
and high for 3.85 ns as cmpclk is; ideal inputs +-5 mV in turn for the speed; for the kick, inp a
30 fF node fed through 10 Mohm and inn 500 fF through 5 kohm, as vint and vcm):

| cell | 5 mV decided (clock 50% to q or qb 50%) | kick on the 30 fF side | on the 500 fF side | o1, o2, x1, x2 at the clock's rise |
|---|---|---|---|---|
| fee85a5 | 55.2 / 56.2 ps | -1.7 mV | -0.10 mV | precharged (within 20 mV of VDD, above it by the clock's feedthrough) |
| f025228 | 58.5 / 59.8 ps | -4.0 mV | -0.24 mV | precharged, as above |

**Fix (f025228).** The pair is sized for the law: 8 fins at l = 40n is 16 times the gate area, half
the sigma; the cross-coupled pairs go to 4 fins and the precharge devices to 2 fins (the nodes are
larger; clk is low only 150 to 200 ps a cycle, not the 4 ns the old comment gave). The pair's area
stops there because the kick onto vint grows with it (a pair of 16 fins at l = 80n, a quarter of
this sigma again, kicked 10 mV): the kick acts as a systematic offset (on the offset bench at ss
it moved the nominal zero by +0.12 ps), and below this sigma the comparator adds only a few tenths
of a ps to the TDC's 3 sigma. Speed stays within 100 ps at ss. Offset bench at 93087a2 with the
sized comparator (doc/runs/offset.md): 5.49 / 8.75 / 3.88 ps at tt / ss / ff, against 5.19 /
8.17 / 3.95 ps with the bit forced and 9.35 ps at ss with the old comparator on the same bench.
