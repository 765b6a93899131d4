# idl_pump: charge at e = 0 rose with the matching resize (open)

**Seen.** bench/pump_fit.py's pump_charge at kp = 1 (as the loop bench calls it, vr at the loop's
fitted value) before and after the resize for matching: Q0 went from +2.04 to +3.60 fC at tt, from
+0.81 to +2.24 fC at ss and from +0.32 to +3.67 fC at ff, while the charge slope stayed within 12%
(346.2 to 323.8 uA at tt). Read as a zero of the PFD and pump (-Q0 / slope, an estimate), the zero
moves from -5.9 to -11.1 ps at tt, -2.4 to -6.4 ps at ss and -0.8 to -10.6 ps at ff. The figures and
commands are in the run record of the pump sized for matching.

**Cause.** Q0 is what is left of the UP and DN tail charges of the switched nodes after each pulse.
The sources' and sinks' drain currents metered apart inside a scratch copy of the cell (tt, kp = 01,
the same PFD deck as pump_charge, last of four cycles): the UP charge a cycle, mean of e = +-4 ps,
went from 4.91 to 6.54 fC and the DN charge from 4.33 to 4.40 fC. So the UP tail grew by about 1.6
fC and the DN side is unchanged: the long sources' gate-source capacitance sits on the switched
source node, which still swings between the on level and the level where the source cuts off. The
sinks' tail did not grow, presumably because with 0.2 V of degeneration their source node's on level
lies close to the level where a sink cuts off (read from the operating points, not from the
waveforms). Variants at tt (pump_charge's Q0): the resistors on the rail side of the switches, +4.83
fC; sinks at l = 40n, +3.49 fC; half the sinks' degeneration, +3.72 fC; rvt sinks at l = 40n with
0.1 V of degeneration, +1.25 fC but UP less DN at 3.7% of Ip at 3 sigma at tt (linear estimate,
against 2.5% for the cell as committed).

**Not yet fixed.** The cell keeps the sizing that meets the matching budget with the most margin.
The loop bench refits Q0 at each corner and moves its preset by Q0 / (T x Ilsb) (about 1.6 codes
more at tt); the reference spur through the PFD's zero has not been rerun. One way out was tried and
not committed: a capacitor of 0.5 fF x units x nu (28 fF on the base segment) from each sink's
source node to VSS raises the DN tail (DN charge 4.40 to 5.99 fC at tt) and brings Q0 to +2.01 /
+0.26 / +2.30 fC at tt / ss / ff, but raises the charge slope to 398.7 / 427.5 / 427.5 uA (2.30 to
2.43 times DC; before the resize 346.2 / 342.5 / 391.3 uA), so the loop's bp would move by 9 to 25%
instead. Not tried: shorter sources with more degeneration elsewhere, or the drain-side steering of
the note on the pump's tail charge.
