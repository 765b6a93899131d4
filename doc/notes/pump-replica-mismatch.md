# idl_pump: UP and DN differed by a fifth of Ip under mismatch

**Seen.** The design review of the second loop (M3) measured UP less DN with both switches on at a
sigma of 19.5% of Ip over 30 seeds (pump and bias, tt, vr 0.5 V, kp = 10), against the
architecture's budget of 5% at 3 sigma. The same case in a 30-seed operating-point script (tt, the
pump and the bias drawn) gave a mean of -5.0% and a sigma of 21.4%, and one device at a time at one
sigma: the replica's sink 16.0% and source 13.1% of Ip, the base segments 4.5% (sink) and 3.4%
(source), the amplifier's pair and loads 2.2 to 2.5% each.

**Cause.** The replica was 1/10 of the kp = 10 branch (8 fins against 56-fin segments) and its
amplifier had a 2-fin pair with 1-fin loads, every device at l = 20n. At the pump's density a
source's current moves about 14% per 10 mV of threshold (sinks about 18%), so an 8-fin device at 9.5
mV of threshold sigma spreads its branch by 13 to 16%.

**Fix.** Every device that carries the UP-DN balance sized for the law (commit and figures in the
run record of the pump sized for matching): a replica the size of the kp = 10 branch, PMOS sources
at l = 120n with about 30 mV of degeneration, slvt sinks at l = 80n with about 0.2 V of
degeneration, and an amplifier with a 64-fin pair and 32-fin loads. The mismatch bench's match_updn
row now reads 2.57, 2.86 and 3.01% of Ip at tt, ss and ff (at most 5). The charge at e = 0 rose (the
note on the pump's charge at e = 0 after the matching resize).
