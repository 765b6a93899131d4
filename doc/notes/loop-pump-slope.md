# Loop bench: the pump's gain near lock is not its DC current

**Seen.** The pump's own bench (doc/runs/pfd-pump-tt.md) gave a charge slope near e = 0 of about
2.5 times its DC current. In the loop bench's fit (bench/pump_fit.py, `pump_slope`, PFD and pump
with ref and div 4 ps apart either way, tt, nu = 8) the slope was 807, 969, 1083 and 1244 uA for
kp = 0..3 against DC currents of 270 to 444 uA. Sized from the DC current (kp = 2, bp 0.157 on
paper) the transistor pump made bp about 0.39: a settling run with the pump swapped in (by hand,
swap 4 in doc/runs/swaps.md) fell from +26 ps to -12 ps in 8 cycles and then sat at -12 ps,
moving 0.03 ps a cycle: zeta far above 1, the integral path's pole at bi/bp, about 80 cycles.

**Cause.** The pump's switched nodes charge while a switch is on and drain into vr after it (the
pump's own open note); the loop was sized from the wrong current.

**Fix.** The loop bench sizes bp from the measured slope (at kp = 1, scaled to the other kp by
their DC currents), and idl_pll instantiates the pump with nu = 4, so the lowest kp gives bp near
0.15 at tt. The pump's nonlinearity itself stays open in its note.
