# Bias: I0's source out of saturation at the slow, hot corner

**Seen.** Tuning bench, CI run of the first loop: the least Vsd - vdssat of I0's source and the
DAC's units was -16 mV at ss 105 C (InuDriftLock: design review of the first loop, L8). With the
wider band bank and DAC span of doc/notes/ring-range-corners.md, run by hand at ss 105 C: -1.8 mV
at band 0, code 1023 (vr 0.461 V, its top 0.479 V, I0's vdssat 0.188 V at VDD 0.665 V).

**Cause.** At ss and 105 C the same mirrored current needs more overdrive, so vdssat grows, while
VDD is 5% low; the ring's own ripple on vr (45 mV over its mean at band 31, tt, with 50 fF on vr)
sets the instant where the headroom is least.

**Fix.** 200 fF on vr (idl_ring) to cut the ripple, and I0 at half the density: its diode 20 fins
and its source 1260 fins at 1.5 uA a fin (by hand at ss 105 C, band 0, code 1023: +25 mV; I0 rose
5%, 1.73 to 1.82 mA, as the source's Vds now differs less from the diode's), then 1200 fins to
bring I0 back near 1.75 mA. Every corner's margin is in doc/runs/tune-*.md.
