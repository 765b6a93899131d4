# idl_pump: one shared source-side switch degenerated the sources

**Seen.** First cut of the pump: the PMOS source segments (14, 3 and 6 units of nu = 5 fins) shared
one UP switch of 10 nu = 50 fins above them, and the NMOS sinks one DN switch of 50 fins below them;
the replica had a 5-fin switch for 10 source fins. The pump was run alone by hand in ngspice (tt,
25 C, a stand-in bias at 5 uA a fin, vr forced to 0.50 V, kp = 10, UP held on). The shared node sat
at 0.662 V: a 38 mV drop, and Ip was 259 uA against about 440 uA planned for 100 fins.

**Cause.** The switch is in the sources' source lead, so its drop comes off their Vgs, and at about
5 uA a fin the sources run near threshold, where 34 mV of Vgs is a factor of e in current. The PMOS
switch is also weaker than planned: 7.2 kohm a fin at Vgs = 0.7 V (NMOS 5.3 kohm; measured by hand,
Vds = 20 mV). With one switch for all segments the drop grows with kp, so the kp steps would not
scale, and a replica whose switch carries a different current density misplaces the DN current by
about 12% for each 4 mV of drop difference.

**Fix.** Each segment, and the replica, has its own switch at 2 switch fins per source fin, so every
segment runs at the same drop and density: 13 mV drop, Ip 370 uA at nu = 5 (stand-in bias), UP/DN
mismatch 0.04% from vr = 0.40 to 0.55 V at every kp (run by hand, same deck).
