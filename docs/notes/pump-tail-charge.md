# idl_pump: charge slope near e = 0 about 1.7 times the DC current (open)

**Seen.** After the driver fix (see the note on the pump's switch drivers), the bench's net charge
per cycle against phase difference still bends: at tt, 25 C, kp = 10, with the bias block and
nu = 7, the slope within +-3 ps was 824 uA-equivalent against 463 uA over +-10 to 50 ps and a DC
current of 338 uA at vr = 0.50 V (bench run by hand at e = -20, -2, 0, 2, 20 ps). The charge keeps
its sign and slope through e = 0 (no dead zone), and the charge at e = 0 is small (0.13 fC).

**Cause (as far as the waveforms show).** The switches sit between the rails and the sources, so the
switched nodes (psb.., nsb..: an estimated 10 fF each at nu = 5, the switches' drains and the sources'
source leads) charge from the rail while a switch is on and then empty into vr through the
near-threshold sources after it opens (a tail of 100 to 250 uA over 10 to 30 ps seen after the
reset pulse). At the reset pulse's width (18 ps) those nodes are still settling, so a longer pulse
also leaves more charge for the tail: the slope near e = 0 is the DC current plus that node's
charging rate. Faster switch edges did not change it. Over longer pulses the wide slope is higher
than the DC current by the same tail.

**Not yet fixed.** Ways out, not tried: drain-side switches with steering switches that dump each
source's current into a node held at vr (the replica node, given a capacitor and a compensated
loop) when its switch is off, so no switched node changes voltage; or gate-switched sources with a
local reservoir on vbp and vgn. Until then the loop must be designed from the slope near e = 0
(the bench prints it as ip_near_zero_ua), not from the DC current.
