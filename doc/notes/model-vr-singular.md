# Model: a singular matrix at vr

**Seen.** The first run of the loop deck with model/idl_vco.va printed "Warning: singular matrix:
check node vr" before its operating point converged (run by hand, tt laws, 2026-12-20).

**Cause.** The ring's load on vr, I = iref*(v/v1)^(1/beta), takes v = max(V(vr), 1 mV) so that the
power law never sees a negative voltage. Newton starts at V(vr) = 0, where the clipped law has no
slope, and every other element on vr is a current source (I0, the DAC, the pump): the node has no
conductance at all there.

**Fix.** 1 nS from vr to vss beside the law (0.4 nA at 0.43 V, 1/500 of the DAC's step, so no
operating point moves by a code). The warning is gone.
