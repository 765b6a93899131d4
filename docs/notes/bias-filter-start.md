# Tuning bench: I0 was measured before its gate filter had settled

**Seen.** The first tuning bench restarted every point from an operating point with the ring held
still (o1 low), measured 12 to 28 cycles later, and took the I0 it found. Run by hand at tt, 0 C (the
same netlist, band 31, code 0): restarted from the operating point for the point, 1.8209 mA and
2.9068 GHz; the same point reached after seven other bands in one continuous run, 1.8239 mA and
2.9097 GHz (+0.10%); across each count window I0's gate vb0 still moved by 0.01 to 0.04 mV (about
0.3 to 1 uA of I0).

**Cause.** A ring held still carries I0 at a vr about 0.13 V above the running ring's (0.57 V
against 0.43 V at tt). When the ring starts, vr falls and couples through the I0 source's
gate-drain capacitance into vb0, whose filter (100 kohm, 1 pF) takes about 100 ns to recover, far
longer than any point's run. Every point was read on a tail that still moved.

**Fix.** The bench holds vr, in the operating point, at the value a short first run measured at
the same code (`.ic v(vr)=...`), and runs each code's bands as one continuous transient, so vr
never jumps and I0 starts settled; it prints f_settle_ppm, the largest change of f between the two
halves of a point's count.
