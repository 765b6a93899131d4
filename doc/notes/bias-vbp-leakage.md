# Bias: the consumers' DC leakage moved I0 through vbp's 100 kohm filter

**Seen.** In the first loop, vbp (the gate of I0's 630-fin source, behind 100 kohm and 1 pF) also fed
the DAC's reference, the pump's sources, replica and kp transmission gates, and the TDC pump's UP
source (InuDriftLock: design review of the first loop, L2). An operating point of the bias with each
set of consumers attached, side by side with the bias alone (vr loaded by an NMOS diode near the
running ring's vr, the DAC at code 1023 into its own diode, the pump idle), at tt: with the pump at
kp = 00 vbp rose 1.27 mV at 105 C and I0 fell 27.8 uA, 117 DAC codes (LSB 237 nA); kp = 01 or 10:
0.95 mV, 88 codes; kp = 11: 0.63 mV, 59 codes; the DAC's own current moved 7 to 13 codes. At 0 C the
same cases moved I0 by 0.5 to 5.1 codes. The DAC and the TDC alone moved it by under 0.02 codes.
Record: doc/runs/bias-vbp.md.

**Cause.** DC current into vbp flows through the filter's 100 kohm; I0's source turns each nA into
about 2 to 3 uA (its transconductance, 24 to 29 mS here, times 100 kohm). The largest current is
the pump's: a kp segment that is off has its gate pulled to VDD, and its transmission gate (2 + 2
fins, off) leaks from that gate into vbp; the leakage grows about 100 times from 0 to 105 C. Gate
tunnelling of the consumers' source devices adds a smaller part (kp = 11, both gates on).

**Fix.** I0 gets its own mirror leg, diode and filter (vb0, 100 kohm, 1 pF): only I0's own gate
current flows there, the same in every deck. vbp becomes a second diode (60 uA, 20 fins, at the
same 3 uA a fin, so the consumers' sizes hold) with its 1 pF straight across it, a filter that
carries no DC: the consumers' leakage now meets the diode's 1/gm, under 1 kohm. After the fix the
same deck gives |shift| <= 0.07 codes of I0 and <= 0.16 codes of the DAC at tt 105 C and under 0.01
at tt 0 C; the tuning bench prints the check as vbp_shift_codes at every corner.

**Open.** The pump's off transmission gates still leak into vbp (now harmless to I0 and the DAC);
the pump's own currents with kp off were not examined (its file is not this block's).
