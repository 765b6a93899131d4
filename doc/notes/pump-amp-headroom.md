# idl_pump: amplifier pair out of saturation at ss

**Seen.** First matching attempt (the run record of the pump sized for matching, attempt 1): at ss,
105 C, vr 0.5 V, kp = 10, the nominal circuit held the replica node r 25 mV above vr, and UP less DN
was +4.7% of Ip before any mismatch; over 30 seeds the mean was +9.6% and 3 sigma 46.9%.

**Cause.** The amplifier's mirror loads were 8 fins at l = 200n. At 5 uA their Vsg was 0.35 V, so
the diode node ad sat at 0.31 V while the pair's common source sat at 0.28 V: the pair ran with 37
mV across it, in triode, and the amplifier's gain collapsed.

**Fix.** Loads of 32 fins at l = 160n (Vsg about 0.26 V at tt): at ss the diode sits at 0.43 V and
the pair has 0.13 V. The loads' offset stays small because they have as much area as before.
