# Divider: the TSPC cell's operating point did not converge

**Seen.** The first version of idl_div23_tspc (two 9-transistor TSPC flip-flops, no keepers) had
no operating point: `.op` of the cell alone (tt, 0.7 V, 25 C, ck held at 0 V by a source, p = 0,
modin = 1) ended in "Transient op failed, timestep too small" after dynamic gmin, true gmin and
source stepping had all failed (9 failure lines in the log). The same deck with the static cell
idl_div23 in its place converged.

**Cause.** With ck low, each third stage (zq, zm) has its PMOS off (its gate, the second stage's
node, is precharged high) and its clocked NMOS off: the state node is held only by its capacitance,
which a DC solution does not see. The node is undefined at DC, and the solver found no solution.

**Fix.** A weak keeper on each state node: an inverter (1 fin, l = 40 nm) from qb back to zq and
from mb back to zm, so the cell is semi-static TSPC. The third stages (3 and 2 fins at minimum
length) overpower it. After the fix `.op` converges with ck at 0 V and at 0.7 V, for the cell alone
and for the whole idl_divider at N = 20 (ngspice 45, tt, 25 C).
