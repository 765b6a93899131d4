# Bias: I0 and vbp spread by a quarter under threshold mismatch

**Seen.** InuDriftLock: design review of the second loop, M1: over 30 seeds at tt, 25 C (I0 into vr
held at 0.45 V, iref 10 uA) I0's sigma was 26.0% and the pump's UP current's 25.9%. Our own scratch
run of the bias alone (bias devices only, seeds 20261220 + k, vr 0.45 V, a noiseless l=20n
consumer fin on vbp) gave sigma 28.0% for I0 and 29.0% for the consumer's current at commit fee85a5.
The range rows have 10 to 12% of margin, so they fail at about half a sigma.

**Cause.** The roots were sized for operating point and headroom, not for the law (sigma 27 mV /
sqrt(nfin * L / 20 nm)). One sigma of each root, measured one device at a time at tt, 25 C:

| device | size | sigma of Vt | moves I0 | moves a vbp consumer |
|---|---|---|---|---|
| Nnd, NMOS diode | 2 fins, l=20n | 19.1 mV | -23.0% | -22.8% |
| Nnm, I0's leg | 6 fins | 11.0 mV | +15.1% | |
| Npd, I0's PMOS diode | 20 fins | 6.0 mV | -10.5% | |
| Nnmc, vbp's leg | 12 fins | 7.8 mV | | +10.4% |
| Npc, vbp's diode | 20 fins | 6.0 mV | | -8.0% |

Near threshold (gm/Id of 12 to 17 per volt) a millivolt of offset moves a current by 1.2 to 1.7%,
and every root carried a few fins.

**Fix (analog/idl_bias.sp).**
- NMOS roots at l=200n and 0.125 uA a fin, each with a source resistor that drops 0.12 V: an
  offset now moves the current by dVt / (0.12 V + Id/gm). The resistors are ideal and share the
  corner's rscale, so the ratios hold.
- I0's PMOS diode and source at l=60n, at the same density (0.62 uA a fin), with 125 uA in the
  diode. The density is the lowest that keeps I0's source in saturation at ss 105 C.
- vbp's diode at l=160n and 80 uA. Its offset reaches every consumer in full, and at l=20n the law
  would ask for about 1.7 mA.
- vbn gets its own l=20n diode at 5 uA a fin, fed from vbp, because the degenerated NMOS diode sits
  near 0.38 V, too high for vbn's consumers.

The measured spreads and the runs are in the bias matching run record (doc/runs/match-bias.md).

**What the fix costs.**
- Power: the bias draws 224 uA besides I0 and iref at tt, 25 C, against 92 uA (about 0.09 mW more).
- vbp's diode is longer than its l=20n consumers, so their ratio now moves over corners: an l=20n
  fin on vbp carries -2.9 to +1.3% of its former current (tt, ss and ff at 0 and 105 C). A
  consumer sized at l=160n and vbp's density would follow exactly.
- I0 moves less over corners than it did. The old mirror's ratios rose with the fast and hot
  corners because the 2-fin and 20-fin l=20n roots saw unequal drain voltages (against
  their values at tt 25 C, the NMOS ratio -2.9 to +4.4% and the PMOS ratio -3.4 to +6.3%, ss 0 C to
  ff 105 C). The long roots remove most of that, so
  against the old circuit I0 is +3.1% at ss 0 C and -5.8% at ff 105 C (within 1% at tt 0 and 25 C
  and at ss 105 C). Both move toward the middle of the range: more I0 where fmax is tightest and less
  where fmin is.
- I0's source has a higher gm/Id at l=60n (36 against 34 mS at tt), so Rf0's and its own noise
  reach vr slightly larger, and the quiet roots take away less than that: a scratch `.noise`
  estimate of I0's noise current into vr, weighted by a loop's transfer, is 2.6% higher at ss
  105 C. The model bench's jitter estimate at ss fell from 1.226 to 1.156 ps (the bias's part
  0.986 to 0.940 ps), partly because the loop it designs is wider with the new k_vr (below).
- I0's source has 2.4 times the output resistance (1.8 against 0.74 kohm at tt), so a larger share
  of any current into vr reaches the ring: k_vr 0.938 Kc at ss in the model bench, against 0.902.
