# idl_pump: charge at e = 0 rose with the matching resize (open)

**Seen.** bench/pump_fit.py's pump_charge at kp = 1 (as the loop bench calls it, vr at the loop's
fitted value) before and after the resize for matching: Q0 went from +2.04 to +3.60 fC at tt, from
+0.81 to +2.24 fC at ss and from +0.32 to +3.67 fC at ff, while the charge slope stayed within 12%
(346.2 to 323.8 uA at tt). Read as a zero of the PFD and pump (-Q0 / slope, an estimate), the zero
moves from -5.9 to -11.1 ps at tt, -2.4 to -6.4 ps at ss and -0.8 to -10.6 ps at ff. The figures and
commands are in the run record of the pump sized for matching.

**Cause (partly separated).** Q0 is what is left of the UP and DN tail charges of the switched nodes
after each pulse, and the resize changed both sides' nodes. Variants at tt, each with the same DC
balance: the new sources with the old rvt l = 20n sinks, +2.50 fC (so the sources add about 0.5 fC
and the sinks about 1.1 fC); the resistors moved to the rail side of the switches, +4.83 fC; sinks
at l = 40n, +3.49 fC; half the sinks' degeneration, +3.72 fC; lvt sinks at l = 80n, +3.73 fC; rvt
sinks at l = 80n with 0.1 V of degeneration, +3.90 fC; rvt sinks at l = 40n with 0.1 V, +1.25 fC but
UP less DN at 3.7% of Ip at 3 sigma at tt (linear estimate, against 2.5% for the cell as committed).
The dependence on the sinks' threshold and length is not understood yet.

**Not yet fixed.** The cell keeps the sizing that meets the matching budget with the most margin.
The loop bench refits Q0 at each corner and moves its preset by Q0 / (T x Ilsb) (about 1.6 codes more
at tt); the reference spur through the PFD's zero has not been rerun. Next: separate the UP and DN
tails in a transient (the two currents metered apart) and size the sinks' source node for equal
tails.
