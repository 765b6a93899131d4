# Model: the pump's charge slope scaled across temperature

**Seen.** To save a run, the first model bench measured the pump's charge slope through the PFD
(bench/pump_fit.py `pump_slope`, kp = 1) at 105 C only and took it to 0 C by the ratio of the DC
currents (`pump_currents`). At tt that gave 385.0 uA at 0 C (signoff sim, model bench, tt,
2026-12-20); `pump_slope` run at 0 C itself gives 350.8 uA (the next bench run, and a run by hand
at vr = 0.433 V: 350.9 uA): 10% high, so bp and the bandwidth at 0 C were about 10% high, and the
bench chose kp = 1 at N = 16 to 21 where the measured slope asks for kp = 2.

**Cause.** The slope is not a fixed multiple of the DC current: it is 2.06 times the DC current
at 0 C and 2.26 times at 105 C (the pump's switched nodes share more charge with vr when hot; the
note on the pump's charge slope). Scaling by the DC current assumed the ratio fixed.

**Fix.** `pump_slope` and Q0 at both temperature ends (about 165 s of CPU each, two runs one after
the other). Q0 moves too: 0.514 fC at 0 C against 1.566 fC at 105 C at kp = 1.
