# DAC: not monotonic under mismatch

**Seen.** InuDriftLock: design review of the second loop, M2 (30 seeds, bias and DAC, tt): the
full-scale span's sigma 75% of nominal, the 511 to 512 step's DNL sigma 19 LSB, 12 of 30 seeds
stepping backwards there. The DAC alone, by the scratch run of doc/runs/match-dac.md (the same
mismatch law, 30 seeds, tt, vr held at 0.45 V): span sigma 59%, DNL sigma 20.4 LSB at 511 to 512,
|mean| + 3 sigma 64 LSB, 13 seeds backwards.

**Cause.** A unit was 1 fin at l=40n carrying 0.23 uA, deep in weak inversion (gm/Id about 28 at
tt). Its threshold sigma of 19 mV gave a current sigma near 54%, and the 511 to 512 step adds the
errors of all 1023 units, so its DNL sigma is about 32 times that, in LSB. The reference chain
was three 1-fin devices at l=20n (Npr, Nnd, Nnm) with sigmas of 25 to 45% each, all common to the
whole span.

**Fix.** Area, at the inversion level that the headroom allows. VDD - vr falls to about 0.17 V
at ss 105 C, so the units' vdssat, and with it gm/Id, cannot move much. At a fixed inversion level
the current sigma falls as 1/L with the fins growing as L. A unit is now 32 fins at l=1u (gm/Id
23 at ss 105 C, 34 at ff 0 C, unit sigma about 2.3% at ff 0 C), vdssat 125 mV at ss 105 C, 5 mV
above the old unit. The reference chain is long and wide: Npr 32 fins at l=1u on vbp, Nnd and
Nnm 24 fins at l=2u, the PMOS diode Npd 335 fins at l=1u, each at about 1% or less.

The units' gate area grew 800 times, and with it their gate current (65 nA at ss 105 C), which
flows in the vbd filter's resistor. At 100 kohm that would have taken about 7.5 mV, some 17%, off
the current at the hot corner, so Rbd is now 5 kohm (0.4 mV). The gate capacitance (11 to 14
pF) adds to the filter's capacitor. With 5 pF there the DAC's noise into vr came out as the old
DAC's (jitter budget at ss, 0.66 ps at the bench's channel); with 10 pF it is 0.54 ps. The poles
are then 1.2 to 1.7 MHz for Rbd and 0.33 to 0.5 MHz with the diode's 1/gm in series.

A binary-weighted DAC with this budget is monotonic only nominally: at |DNL| <= 4 LSB at 3 sigma
a few seeds still step backwards at the upper transitions (doc/runs/match-dac.md counts them).

**Left.** Npr is long and vbp's diode is short, so their ratio follows the process corner (about
+5% at ss and -5% at ff, within 1% over temperature). The span moves with it, and the range rows
were run again (doc/runs/match-dac.md). The bias block's own mismatch on vbp (M1) adds to the
span's spread and is that block's to close.

The units' drain capacitance on s0 to s9 grew with their fins, and a code change across the MSB
transition now brings about 8 fC more into vr than the static currents (2.8 fC before; scratch
transient at tt, doc/runs/match-dac.md), settled within 0.5 ns. No limit reads it. The loop's
static error and spur at the worst seed (review M2's test) are not run yet, with or without it.
