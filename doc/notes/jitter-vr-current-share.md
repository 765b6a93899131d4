# jitter budget: a current into vr does not all reach the ring (I0's output conductance at ss)

**Seen.** In the jitter budget's ISF run at ss (0.665 V, 105 C, band 1, code 791; `signoff sim
signoff/inudriftlock.toml jitter_budget --corner ss`, 2026-12-20) the kicks into vr moved the
ring's phase by 0.83 times 2 pi Kc q on average over the cycle, where Kc = 2.157 MHz/uA is the
tuning fit's df/dI of the ring's own current. The local gain was checked by hand with the tuning
bench's measure at codes 759, 791 and 823 of band 1 (same corner, same day): 2.151 MHz/uA, 0.997
of the fit, so Kc itself is right. Halving the kicks (1 fC) moved the vr kicks' mean by 1.8%.

**Cause.** A current put into vr divides between the ring (its dynamic resistance dvr/dI about
76 ohm at ss: vr 0.4542 to 0.4550 V for 10.6 uA, tuning points at codes 759 and 823) and the
output conductance of the sources on vr. I0's source works at the edge of saturation at ss, 105 C
(|Vds| 0.210 V against vdssat 0.188 V, gds 2.02 mS at the operating point of the budget's
noise deck): 1/(1 + 76 ohm x 2.02 mS) = 0.87 of the current enters the ring; the DAC's units and
the pump's sources add a little more conductance. Kc, measured against the ring's own current
(the tuning bench's ammeter between the sources and the ring), leaves that share out.

**Fix (in the budget).** The noise currents of the bias, DAC, iref and pump, each a short-circuit
current into a held vr from .noise, reach the ring's frequency through k_vr = (the vr kicks' mean
h)/(2 pi), not Kc; the figure had Kc been taken is printed beside (jitter_with_kc_ps).

**For the loop (not this file's part).** The pump's Ip and its charge slope are measured into a
held vr (bench/pump_fit.py), so the ring takes about 0.83 to 0.87 of them at ss: the loop's bp
from Kc x Ip / fv reads about 15% high there. The DAC's step is measured as the ring's own current
and needs no such share. The share also tells how far I0's source is from saturation
(InuDriftLock: design review of the plan, L8).
