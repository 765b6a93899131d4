# idl_pump: switch drivers too small, charge slope far from the DC current

**Seen.** With per-segment switches (46 nu = 230 switch fins a side at nu = 5), each side's switch
gates were driven by one 4-fin inverter from the PFD's output. The bench's transient (tt, 25 C,
250 MHz, kp = 10, stand-in bias) gave switch-gate edges of about 60 ps (dnsw rose over 60 ps), net
charge against phase difference with a slope of 518 uA-equivalent over +-10..50 ps against a DC
current of 370 uA, a slope 1.44 times higher again within +-3 ps, and a PFD zero at -2.3 ps
(1.7 fC at e = 0). Run: the bench `bench/pfd_pump.py` by hand (the run record gives the command).

**Cause.** 230 fins of switch gate (plus their gate-drain charge) on a 4-fin inverter: the switches
never turned fully on within the 20 ps reset pulse, and short pulses were shaped by the edges.

**Fix.** Three inverters on each side (5, 24 and 14 nu fins, tapering x3.3 to x4.8 into the
switches), the same on UP and DN. Charge at e = 0 fell to 0.1 fC (PFD zero -0.15 ps) and the wide
slope to 434 uA-equivalent (stand-in bias, nu = 5, run by hand with the bench's deck at e = -20,
-2, 0, 2, 20 ps). The excess slope near e = 0 stayed: see the note on the pump's tail charge.
