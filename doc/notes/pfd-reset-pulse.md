# idl_pfd: reset pulse just over 20 ps

**Seen.** First cut of the reset path: OAI21 (PMOS pair 4 fins each) and two inverters of 2 and 4
fins driving the flops' reset devices (3-fin pull-downs). In the bench's transient at e = 0 (tt,
25 C, 250 MHz) up and dn were both high for 20.3 ps (up 20.8 ps wide, dn 21.1 ps), against a limit
of 20 ps.

**Cause.** Five stages in the loop (OAI21, two inverters, the flop's x and y stages), each slowed by
the stage after it: the OAI21's series PMOS pair and the 2-fin inverter into a 4-fin one.

**Fix.** OAI21 PMOS pair 6 fins each, delay inverters 3 and 8 fins, reset pull-downs 4 fins: the
reset pulse is 17.5 to 18.2 ps in the same bench (see the run record for the final figure), and the
charge against phase difference still has no dead zone.
