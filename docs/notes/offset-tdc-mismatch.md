# TDC: the 3-sigma input offset misses 10 ps at every corner

**Seen.** Bench `offset` (30 seeds of threshold mismatch on the TDC's leaves and the bias block,
docs/runs/offset.md): offset_3sigma_ps = |mean| + 3 sigma = 13.7 ps at tt, 14.9 ps at ss, 13.6 ps
at ff (row: 10 ps; the plan's budget for it: 4 ps). The nominal circuit alone sits at +4.1, +4.4
and +3.9 ps, and the seeds' sigma is 3.4 to 3.6 ps.

**Cause.** Two parts, each read from the runs' figures (the regression is arithmetic on the printed
per-seed offsets and vcm, not a simulation):
- vcm (review L6). vcm is the comparator's reference and the return of both steered currents of
  idl_tdc_cp; it hangs on 2 x 100 kohm, so the difference of the UP source's idle current (from
  vbp) and the DN sink's (from vbn) sets it: 151 mV at tt on the nominal circuit instead of VDD/2.
  With mismatch on the 4-fin sources (sigma 13.5 mV each) and the bias diodes, vcm moves with a
  sigma of 90 mV at tt (52 mV at ss, 117 mV at ff), from 75 to 467 mV. The integrator works at vcm,
  and the balance of UP and DN charge moves with that level: over the 30 seeds the offset falls
  about 0.023 ps a mV of vcm at every corner (correlation -0.61 at tt, -0.34 at ss, -0.75 at ff),
  and the straight line crosses 0 near VDD/2. The nominal +4 ps is the same effect at 151 mV.
- UP/DN and timing mismatch. About the line the seeds still spread by 2.7 ps (tt), 3.4 ps (ss) and
  2.4 ps (ff): with 4 fins a source, a Vt sigma of 13.5 mV moves each current by about 17% near
  threshold (about 13 a volt of gm/I, measured on one 4-fin device at 0.35 V), and a difference
  of UP and DN currents d gives an offset of about tau x d / 2, larger at ss where tau is 56.5 ps.
  R2's estimate (2% costs 0.4 ps) holds, but the stated Vt sigma gives far more than 2%.

**Fix (not made here: the bench's owner may not edit analog/).** (1) L6's fix, a vcm that holds
VDD/2 whatever the idle currents, removes the systematic part and the vcm-borne spread; the study
with vcm held by a source (docs/runs/offset.md, "Studies") measures what it leaves. (2) Larger
TDC pump sources (fins and length: sigma falls as 1/sqrt(nfin x L)) and bias diodes, and a
pump run further above threshold (a lower gm/I), bring the UP/DN part down; each fourfold of the
sources' area halves that part. (3) tau back inside 40 ps +-25% at ss (tdc-tau-corners). The row
is not eased; the bench is rerun once analog/ changes.
