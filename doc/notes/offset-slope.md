# Offset bench: Q0 - Q1 over 2 tau overstated the integrator's slope

**Seen.** On the nominal circuit at tt the slope of the mean charge against e, taken as
(Q0 - Q1) / (dd0 - dd1) (dd: the edge difference c2a - c1a at the gate's inputs with the bit 0 and
1, so dd0 - dd1 = 2 tau as the gate sees it), was 1.19 times the slope measured directly from two
cases at e = -5 and +5 ps (a first run of the bench). With it, the nominal offset read +3.38 ps
against +4.02 ps from the measured slope: every offset about 16% small, not conservative.

**Cause.** Each pulse the gate makes is longer than its edge difference by a part common to both
states (idl_tdc_cp's vcm switch opens one stage before its vint switch closes and the charge its
source gathers meanwhile joins the pulse; its comment says so). That part adds to Q0 - Q1 (to the
effective tau, about 8 ps here) but not to the slope d((Q1 + Q0)/2)/de, which is the mean of the
UP and DN currents.

**Fix.** The bench measures the slope directly on the nominal circuit (e = -5, 0, +5 ps) and
divides each seed's (Q0 - Q1) / (dd0 - dd1) by the nominal ratio (printed as slope_ratio). A
seed's own pulse extension differs from the nominal one only through mismatch, a second-order
change of that seed's slope; measuring every seed at two values of e would double the bench's time.
