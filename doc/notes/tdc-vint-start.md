# TDC: vint did not start near vcm

**Seen.** (1) With the common-mode fix in place (the note on the TDC's common-mode level), the
operating point put vint at 0.061 V at tt (vcm 0.346 V): vint is held only by Cint and the
switches' leakage. (2) In the bench's deck, even with vint set to VDD/2 by `.ic` (as the loop's
decks set it), vint fell to 0 V within 1.5 ns of the start, before the first clock edge; the first
dozen bits were then all 0.

**Cause.** (1) No DC path from vint to anything but leakage. (2) At the operating point (both
clocks low) ngspice leaves the gate's two output latches (q1, q2) at their metastable point, and
up and dn at 0.09 V; one latch resolved high in the first 100 ps and held dn high until the other
clock's first edge, 4 ns later: the DN sink ran into vint the whole time. A chip at power-up does
the same for at most one cycle; the following cycles' pulses (about 20 mV each) bring vint back in
15 to 20 cycles, long before the loop acquires (the band search runs thousands of cycles first).

**Fix.** (1) idl_tdc_cp: 10 Mohm from vint to vcm. The operating point puts vint at vcm (within
1 mV at every corner: the table in the common-mode note); in operation it costs nothing
measurable (RC = 0.3 us, 75 cycles; a mean deviation of 10 mV leaks 4 aC a cycle, 0.3 ps of e).
(2) A deck that starts in lock must start the gate as after its reset and the comparator's
inputs apart: the bench sets `.ic v(xt.xgate.q1)=0 v(xt.xgate.q2)=0 v(xt.vint)=VDD/2-15mV` (vint's
own level is vcm less 1 mV, and vcm 2 to 10 mV under VDD/2, so the comparator starts on one side;
at balance it stopped runs, the convergence note). Setting the comparator's outputs o1, o2
instead left the deck with the divider without an operating point (singular matrix). The loop's
decks set only vint (`.ic v(xtdc.vint)=...`); they need the gate's q1 and q2 too
(xtdc.xgate.q1 and q2 in the settling deck, xpll.xtdc.xgate.q1 and q2 in the transistor deck),
else their first cycle carries this start-up transient.
