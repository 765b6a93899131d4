# idl_pump: charge slope near e = 0 about 1.7 times the DC current (open)

**Seen.** After the driver fix (see the note on the pump's switch drivers), the bench's net charge
per cycle against phase difference still bends. Final bench run (tt, 25 C, kp = 10, the bias
block, nu = 8; command in the run record "PFD and proportional pump at tt"): the slope within
+-3 ps is 964 uA-equivalent, 454 uA over +-10 to 50 ps, and the DC current 386 uA at vr = 0.50 V.
Between neighbouring points the slope falls smoothly with |e|: about 1.0 fC/ps within +-2 ps, 0.63
from 5 to 10 ps, 0.44 from 10 to 20 ps, 0.33 from 20 to 50 ps (the same on both sides). The charge
keeps its sign and slope through e = 0 (no dead zone); the charge at e = 0 is 0.81 fC (PFD zero
-0.81 ps). An earlier run with nu = 7 and five points gave 824 against 463 uA.

**Cause (as far as the waveforms show).** The switches sit between the rails and the sources, so the
switched nodes (psb.., nsb..: an estimated 10 fF each at nu = 5, the switches' drains and the sources'
source leads) charge from the rail while a switch is on and then empty into vr through the
near-threshold sources after it opens (a tail of 100 to 250 uA over 10 to 30 ps seen after the
reset pulse). At the reset pulse's width (18 ps) those nodes are still settling, so a longer pulse
also leaves more charge for the tail: the slope near e = 0 is the DC current plus that node's
charging rate. Faster switch edges did not change it (0.71 fC/ps within +-2 ps before and after,
nu = 5). This explanation is read from the waveforms, not proven: the smooth fall of the slope
out to 50 ps says that a slower effect (vr's own excursion through the 100 ohm load, or kicks on
vbp and vgn) adds to it, and neither was separated in a run.

**Not yet fixed.** Ways out, not tried: drain-side switches with steering switches that dump each
source's current into a node held at vr (the replica node, given a capacitor and a compensated
loop) when its switch is off, so no switched node changes voltage; or gate-switched sources with a
local reservoir on vbp and vgn. Until then the loop must be designed from the slope near e = 0
(the bench prints it as ip_near_zero_ua, about 2.5 times the DC current), not from the DC
current, and the proportional gain falls for phase errors beyond a few ps.
