# Tuning bench: I0 was measured before its gate filter had settled

**Seen.** The first tuning bench restarted every point from an operating point with the ring held
still (o1 low), measured 12 to 28 cycles later, and took the I0 it found. Run by hand at tt, 0 C (the
same netlist, band 31, code 0): restarted from the operating point for the point, 1.8209 mA and
2.9068 GHz; the same point reached after seven other bands in one continuous run, 1.8239 mA and
2.9097 GHz (+0.10%); across each count window I0's gate vb0 still moved by 0.01 to 0.04 mV (about
0.3 to 1 uA of I0).

**Cause.** A ring held still carries I0 at a vr about 0.13 V above the running ring's (0.57 V
against 0.43 V at tt). When the ring starts, vr falls and couples through the I0 source's
gate-drain capacitance into vb0, whose filter (100 kohm, 1 pF) takes about 100 ns to recover, far
longer than any point's run. Every point was read on a tail that still moved.

**Fix.** The bench holds vr, in the operating point, at the value a short first run measured at
the same code (`.ic v(vr)=...`), and runs each code's bands as one continuous transient, so vr
never jumps and I0 starts settled; it prints f_settle_ppm, the largest change of f between the two
halves of a point's count.

## With the slower gate filters (25 pF on I0's gate, 5 pF on the DAC's vbd)

**Seen (by reading each deck, 2026-12-21).** The jitter fix (doc/notes/jitter-bias-noise.md)
made I0's gate filter 25 times slower (100 kohm, 25 pF: 2.5 us at tt, 3.3 us at ss with rscale
and cscale) and gave the DAC's vbd a filter of 0.5 to 0.66 us. A step of vr at a deck's start now
moves vb0 25 times less (0.13 V through Np0's 20 fF gate-drain capacitance onto 28.8 pF: about
0.09 mV, about 2 uA of I0 at ss) but does not recover within any run: every run of the benches is
shorter than one time constant.

**Cause.** As above: a deck whose operating point holds the ring still puts vr about 0.13 V above
its running value, and the ring's start steps it down.

**Fix, deck by deck.** The tuning bench (and the model bench's ring fits, which call it) holds vr
at its running value in the operating point (`.ic v(vr)=`, measured by its first run at the
code): right. The jitter budget's ISF deck (bench/isf.sp) held only o1: it now holds vr at the
ring's law at the loop's current as well (the model bench at ss, commit 2191eb4: 0.4530 V held,
0.4533 V the run's mean). The .noise decks, the pump's fits (bench/pump_fit.py), the TDC, offset
and PFD benches hold vr by a source or a fixed stand-in and start from their operating point, with
no ring: right. The loop bench's settling deck starts the behavioural ring at its own DC point,
which is its running vr: right. bench/divider.sp starts with `uic` but holds no bias or DAC.
**Not right: the loop bench's transistor deck** (bench/loop_decks.py, pll_deck) holds only o1 in
its operating point, so I0 and the DAC start about 2 uA off and stay there through its twelve
cycles (before the change the same step moved I0 by tens of uA, gone in about half a microsecond,
also longer than the run). That deck is the loop bench's: the fix is the tuning bench's, vr held at
its running value at the deck's code. Not changed here (another part's file).

**The IP's own start.** At power-up vb0 starts at VDD (Cf0 sits on VDD: I0 off) and reaches its
operating point through Rf0: within a DAC step of I0 (about 1e-4) after about 10 time constants,
about 35 us at ss. By hand (the bias and the DAC from a 100 ns supply and iref ramp at ss, 105 C,
`uic`, vr held at 0.4535 V, code 468, 60 us; 2026-12-21): I0 and the DAC within 1% of their final
1.8515 mA after 19.8 us, within ten DAC steps after 27.3 us, within one after 35.1 us.

**Seen, at every corner (`make bias-start`, doc/runs/bias-start.md).** The same start as a bench
(bench/bias_start.sp: code 512, vr held at each corner's running value, 100 us): I0 plus the DAC
stays within one DAC step of its final value from 26.0 to 27.2 us at tt, 34.4 to 35.9 us at ss and
18.8 to 19.6 us at ff (0 and 105 C); the slowest is ss, 0 C, 35.9 us (8,973 reference cycles).
The DAC alone is within a step after 3.2 to 6.1 us; I0's filter sets the time. With vr on a load
that rises with the current as the ring's does (an NMOS diode and 200 fF in the source's place, vr
settling 40 to 45 mV below the running value), so that vr's rise couples into vb0 through Np0:
18.7 to 35.7 us, the same within 0.2 us. With VDD and iref rising in 30 us instead of 100 ns (ss,
0 C, by hand): 54.4 us from the ramp's start.

**Cause, in the logic.** After `start` the band search counts at once: its first count begins 32
reference cycles after it and lasts W = 8,192 cycles (32.8 us). That count is the binary search's
first step (band 16 at code 512). Counted while I0 rises, band 16 reads slow, and when the
nearest band is a few bands slower than band 16 the search goes to the faster half; the second
pass (b* and b*+1 counted again) mends one band, not several, and the bracket check then fails
(cal_fail) or a band other than the nearest is taken. The offsets themselves (step 4, codes 128
and 896) are counted some 300 us after the start, on a settled I0: the damage is to the band's
choice, not to the recorded offsets directly.

**Fix (rtl/idl_seq.sv, rtl/idl_regs.sv, rtl/idl_ctrl.sv's wiring).** A start wait: a 16-bit count
of reference cycles from reset's release (held at its top), and a register TWAIT (0x60, reset
value 16,384 cycles, 65.5 us, written only while the loop is stopped like N, KI, WEXP and C0; a
write while it runs is refused and flagged). A start written sooner than TWAIT cycles after
reset's release waits in the sequencer's new state WAIT (STATUS[6:4] = 5) and enters the search
when the count reaches TWAIT; a later start, a stop and a start, or a new search after a loss of
lock does not wait (the bias has no enable: it stays settled). 16,384 cycles is 1.8 times the
slowest run (35.9 us at ss, 0 C), a margin of 29.6 us for a supply or iref that rises more slowly
than the bench's 100 ns (a 30 us ramp still ends inside it, counted from the ramp's start) and for
the filter's spread beyond the corners' rscale and cscale (+15% each at ss). The wait counts from reset's release, so rst_n must be held until VDD and iref are
up. It costs 65.5 us once after power-up, about a tenth of a search (0.62 ms). A start-up switch
across Rf0 and Rbd was not chosen: it changes idl_bias's ports, which every deck instantiates,
and the wait meets the need with the logic's files alone.

**Checked.** The logic bench's case bias_start (I0 in its loop model rising as the ss, 0 C run's:
nothing for 5.75 us, then a time constant of 3.36 us; the ring placed with its nearest band four
bands slower than band 16, N = 20): with the reset value the search enters 16,388 cycles after
reset, I0 then settled (under a thousandth of a step short), band 20 (the nearest) chosen and
locked; with TWAIT written
0, the same start ends in cal_fail (band 16). The logic bench, reset test and model bench runs are
in doc/runs/bias-start.md, section "By hand". Not run: the whole IP's start on transistors (the
ring, bias and logic together for tens of microseconds is far beyond any bench's budget).
