# TDC: the 3-sigma input offset misses 10 ps at every corner

**Seen.** Bench `offset` (30 seeds of threshold mismatch on the TDC's leaves and the bias block,
doc/runs/offset.md): offset_3sigma_ps = |mean| + 3 sigma = 13.7 ps at tt, 14.9 ps at ss, 13.6 ps
at ff (row: 10 ps; the plan's budget for it: 4 ps). The nominal circuit alone sits at +4.1, +4.4
and +3.9 ps, and the seeds' sigma is 3.4 to 3.6 ps.

**Cause.** Read from the runs' figures and one study (doc/runs/offset.md):
- The TDC pump's UP source and DN sink are biased at different densities (about 3 uA a fin from
  vbp against 5 uA a fin from vbn, review L6), and both return their idle current into vcm, which
  hangs on 2 x 100 kohm. vcm therefore settles low (151 mV at tt instead of VDD/2), where the DN
  sink has lost enough current that the idle currents nearly balance, the divider supplying the
  rest (about 4 uA). The pulses' charges are made by the same sources at that level, so the
  self-biased vcm partly equalises them: on the nominal circuit the DN charge exceeds the UP charge
  by 18% (+4.1 ps), and by 60% (+10.7 ps) when a study holds vcm at VDD/2.
- Each seed's mismatch of the 4-fin sources (sigma 13.5 mV each, about 17% of current near
  threshold) and of the bias diodes moves vcm (sigma 90 mV at tt, 52 mV at ss, 117 mV at ff; 75 to
  467 mV) and, only partly compensated by it, the UP/DN balance: the offset falls about 0.023 ps a
  mV of vcm at every corner (correlation -0.61 at tt, -0.34 at ss, -0.75 at ff; arithmetic on the
  printed figures), and with vcm held the seeds' sigma doubles (7.1 ps against 3.4 ps at tt). An
  UP/DN current difference d costs about tau_eff x d / 2, larger at ss where tau is 56.5 ps.
  R2's estimate (2% costs 0.4 ps) holds, but the stated Vt sigma gives far more than 2%.

**Fix (not made here: the bench's owner may not edit analog/).** A vcm reference alone (review
L6's first fix) makes the offset worse (31 ps at tt in the study). What the runs point to: make the
UP and DN currents equal, seed by seed, where the integrator works. Remove the divider's current
from vcm and let a slow loop hold vcm at VDD/2 by trimming the DN sink's gate: with nothing else
returning current into vcm, the two idle currents, and so the pulses' currents, are equal by
Kirchhoff's law at vcm, mismatch included. The study `servo` (run record; an ideal amplifier of
gain 1 through a 1 us RC, tt only) gives 6.2 ps (mean -0.2 ps, sigma 2.0 ps, nominal 0.0 ps)
against 13.7 ps. Then larger sources (fins and length: sigma falls as 1/sqrt(nfin x L)) for what
is left, and tau back inside 40 ps +-25% at ss (tdc-tau-corners). The row is not eased; the bench
is rerun once analog/ changes.

## Second round: the 2 x 10 kohm divider (CI runs of d53faf9 and 8ac3925)

**Seen.** After the common-mode fix (UP 5 PMOS fins on vbp, DN 3 NMOS fins on vbn, vcm on
2 x 10 kohm: the note on the TDC's common-mode level) the offset grew to 21.2 / 18.5 / 21.7 ps at
tt / ss / ff, sigma 6.6 ps at tt, with the nominal circuit at +0.2 ps.

**Cause.** The stiff divider holds vcm near VDD/2 whatever the idle currents, so each seed's UP
and DN currents differ by the mismatch of two mirrors in full (the study vcm_held had shown the
same at 31 ps). Per device, from the CI run's 30 seeds at tt (a least-squares fit of each seed's
offset on the draws, in sigmas, of the five mirror devices; arithmetic on the records, not a
simulation): DN sink +3.5 ps a sigma, UP source -2.4, the bias's consumer leg Nnmc -2.0, its PMOS
diode Npc +1.7, its NMOS diode Nnd -0.9; together 89% of the variance (77% at ss, 92% at ff).

**Fix (c12a185).** Equal by construction: the divider is gone and the DN sink's gate is vcm, so
the sink is a diode fed by the UP source's idle current through its own vcm switch. With nothing
else returning DC current into vcm, Kirchhoff's law makes the two idle currents equal, and the
pulses are made by the same devices at the same gate voltages. The sink (4 fins, l=40n) sets only
vcm's level (-3 / +19 / -32 mV from VDD/2 at tt / ss / ff). No amplifier, so no amplifier offset
and nothing to stabilise: vcm is held by the sink's 1/gm (about 5 kohm) and 500 fF. Offset bench
at c12a185 (doc/runs/offset.md, attempt 1): 5.19 / 8.17 / 3.95 ps at tt / ss / ff, sigma 1.7 /
2.7 / 1.2 ps, nominal +0.1 / +0.5 / -0.3 ps. The row is met at every corner; what is left comes
from the pulses themselves (the pump's switches and drivers, the gate, the muxes) and grows with
tau, so ss has the least margin.
