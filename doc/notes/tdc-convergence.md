# TDC: operating point and time-step failures

**Seen.** (1) With the bench's ground as VSS, the operating point failed with "singular matrix" at
the inner nodes of `idl_tdc_delay`'s load devices (drain, source and bulk all on a rail) and of a
dummy device in `idl_tdc_cp` (drain and source both on vcm). (2) The divider and the TDCs together
did not find an operating point (gmin and source stepping both failed) although each did alone.
(3) With a 5 ps maximum step, runs through `idl_buf` stopped at 1 to 9 ns with "timestep too small"
at the buffer's input node, with ngspice's exit code 0.

**Cause.** (1) A device whose channel terminals are shorted leaves the model's inner nodes without
a defined voltage. (2) Not found; `.option rshunt=1e10` made N = 16 converge but not N = 24 (p3 high). (3) The buffer's input is
AC-coupled through an ideal capacitor; trap at 5 ps steps does not converge there.

**Fix.** (1) The loads are dummy inverters with their own output node (and wire load), the dummy
in the pump has its drain on a local node. (2) The bench ramps the supply from 0 in 200 ps and starts from zero
(`uic`, with vint and vcm set to VDD/2); the first WARM = 4 reference cycles are not counted. (3) The bench's maximum step is 2 ps; the bench checks the last time point of every
run against its stop time.

## Second round: the bench on the loop's drivers (2026-12-20)

**Seen.** (4) With kit inverters through 200 ohm on ref and div (the loop decks' drivers) and the
PFD beside the TDC, runs stopped with "timestep too small, trouble with node refr" (the first kit
inverter's input) 40 to 300 ps after the start, before any edge: trap at a 20 ps largest step at
tt, trap at 10 ps at ff, gear (maxord 2) at 10 ps at ss; with the TDC or the PFD removed they ran.
(5) trap with chgtol = 1e-16 stopped the same way at the first ref edge (tt).
(6) The bench with the real divider cost about 13 s of CPU per ns (gear, chgtol 1e-17, 10 ps):
the divider switching at 4 to 6 GHz held the step near 2 ps (590 points a ns), 4.3 iterations a
point.

**Cause.** (4) Not the node named: at the operating point both clocks are low, the comparator is
evaluating with vint and vcm a few mV apart and sits at its metastable balance (o1 = o2 = 0.358 V
at ss); regenerating from there at 10 ps steps, Newton failed. (5) trap's undamped ringing on the
kit cell's parasitic nodes (attofarads behind ohms) at the input's edge. (6) The charge tolerance
of 1e-17 C is tighter than the divider's nodes need.

**Fix.** (4) The deck starts the gate's latches reset and vint 15 mV under VDD/2, so the
comparator's inputs start apart (`.ic`, the note on vint's start; setting the comparator's
outputs instead left the deck with the divider without an operating point). (5) gear with maxord = 2. (6) chgtol = 1e-16 (the pulse-fed fit at tt moved by
0.2 ps in zero, 1.3% in gain and 0.1 ps in tau against 1e-17: doc/runs/tdc.md), a 10 ps largest
step, the clock chain into the divider of plain transistor inverters (the buffer's last two
stages) instead of kit cells, and fewer, one-cycle points (the charge-balance method in the
bench's header).

(7) fit() (div from a source through kit inverters, quiet between its edges) at ff, and at tt
with 25 kohm in the delay, stopped at 16.2 ns with "timestep too small, trouble with node refr"
(gear, chgtol 1e-16, 10 ps) at a ref edge; at ss it ran. Not traced. Fix, in part: that deck's
largest step is 5 ps (tt then ran, 171 s), but ff stopped again at 1.62113e-08 s: fit() does not
run at ff yet. Mended since by fit()'s own options, gear with chgtol 1e-17 at a 50 ps largest
step (doc/notes/tdc-fit-ff.md).
