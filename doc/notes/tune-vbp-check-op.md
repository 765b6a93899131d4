# The tuning bench's vbp check: no operating point at tt, 0 C

**Failure.** In the CI run on a clean clone of d53faf9 (2026-12-21), the tuning bench at tt, 0 C
stopped in its vbp check (design review of the first loop, L2: I0 and the DAC with the pump, the
TDC and the DAC on vbp against the bias alone, one `op` of seven copies). ngspice reported a
singular matrix at the I0 source's inner drain, then dynamic gmin stepping, true gmin stepping and
source stepping all failed, and its "transient op" ran on for over 12 minutes of CPU; the same
deck had converged at tt 105 C, at ss and at ff in the same run, and before the TDC's common-mode
change (review L6) at tt 0 C too.

**Cause.** The deck holds five copies of idl_tdc with ref and div held low: each one's gate flops
and comparator latch are bistable, and the operating point search started them at a metastable
balance, where the Jacobian is near singular (the TDC bench had met the same and sets its latches
by `.ic`).

**Fix.** A `.nodeset` on each copy's rest state (the gate's flops q1, q2 at 0, the comparator's bit
at 0 and bitb at VDD, vint at VDD/2): only a first guess, the answer is the circuit's own. By hand
on the failing deck (the CI run's, tt 0 C): converged at once, I0 1.85558 mA in every copy, spread
over the seven copies 0.07 nA of I0 and 1.4 nA of the DAC's full scale.
