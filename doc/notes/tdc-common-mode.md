# TDC: vcm far from VDD/2 under the loop's own bias (design review L6)

**Seen.** In the loop's settling deck at tt (the review of the first loop, L6) vcm sat at 0.142 V
instead of 0.35 V; vint started at VDD/2, above the comparator's reference, so every bit was 1 for
10 to 13 cycles, and afterwards the DN sink's drain sat near 95 mV, out of saturation, so UP and DN
differed and the TDC's zero moved about 10 ps from the PFD's.

**Cause.** Both pump sources run all the time and are steered into vcm between pulses. The first
cut had 4 fins on each, sized on a hand bench that biased both at 5 uA a fin; under idl_bias the
PMOS unit is about 3.1 uA a fin (vbp) and the NMOS unit 5 uA a fin (vbn), so UP gave 12 uA and DN
took 20 uA. vcm's 2 x 100 kohm divider (50 kohm seen from vcm) turned the difference into the drop.

**Fix.** Idle currents that cancel, and a reference that takes what is left:
- idl_tdc_cp: UP 5 PMOS fins, DN 3 NMOS fins, 15 uA each under the bias's own mirror ratios
  (the ratios hold over process; what is left is the mirrors' drain-voltage error).
- idl_tdc: vcm from 2 x 10 kohm (5 kohm seen from vcm, 35 uA, 25 uW), equal resistors so rscale
  cancels; 1 uA of difference moves vcm 5 mV.

**Measured** (operating point with idl_bias fed 10 uA through the loop decks' PMOS mirror, the
PFD on ref and div; the bench's own `op` deck, run by hand, 2026-12-20, schematic):

| corner | VDD/2 (V) | vcm (V) | vint (V) | DN sink drain (V) | its Vdsat (V) | margin (V) |
|---|---|---|---|---|---|---|
| tt 0.70 V 25 C | 0.3500 | 0.3456 | 0.3446 | 0.270 | 0.115 | 0.155 |
| ss 0.665 V 105 C | 0.3325 | 0.3222 | 0.3216 | 0.224 | 0.139 | 0.085 |
| ff 0.735 V 0 C | 0.3675 | 0.3660 | 0.3650 | 0.308 | 0.102 | 0.205 |

vcm is 1.5 to 10 mV under VDD/2 (DN a little stronger than UP: about 0.3 to 2 uA). The DN sink's
drain sits 75 to 100 mV under vcm, the drop across its 2-fin steering switch; it stays in
saturation with 85 mV or more. The bench `tdc` prints the same figures at each corner.
