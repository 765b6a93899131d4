# jitter at the slow corner: the bias mirror's noise through vbp misses the 5 ps row

**Seen.** The jitter budget at ss (0.665 V, 105 C, N = 24, 6 GHz; `signoff sim
signoff/inudriftlock.toml jitter_budget --corner ss`, 2026-12-20, docs/runs/jitter.md) estimates
10.1 ps rms from 10 kHz to 100 MHz against the specification's 5 ps (stretch 4 ps). The bias
mirror gives 9.5 ps of it (89% of the power), the bench's reference-current mirror 2.5 ps (6%)
and the DAC 2.1 ps (4%); the ring's own devices give 0.47 ps. An estimate from the schematic's
sensitivities and device noise (.noise at the operating point, the vr kicks' sensitivity), not
a simulation of jitter.

**Cause.** I0 (1.86 mA with the DAC) is iref (10 uA) mirrored 3 x 63 = 189 times, so every
noise current of the 10 uA branch (the NMOS diode, its mirror, the PMOS diode, the bench's iref
mirror) and the 100 kohm filter resistor's noise on vbp reach vr 189 times larger in current,
with the same relative size as in a 10 uA device. The vbp filter (100 kohm x 1 pF, 1.2 MHz at
ss with rscale = cscale = 1.15) sits inside the loop's bandwidth, where the loop suppresses the
ring's frequency noise by only 16 dB at 1 MHz (|1/(1 + L)|^2 = 0.025): at 1 MHz the vbp
path puts 7.2e-10 A/sqrt(Hz) into vr (the filter resistor alone), against 2.7e-11 A/sqrt(Hz) from
the I0 source's own channel. The output's phase noise peaks at -75 dBc/Hz near 1 MHz
(docs/phase_noise_ss.png). The DAC's own reference (Npr, Nnd, Nnm and the PMOS diode Npd at 3 uA,
gate vbd on 200 fF with no resistor) is the same kind of path, 2.1 ps at code 791.

**Fix (not made here: the bias and the DAC are other blocks' files).** Move the vbp pole down and
keep the mirror's devices quiet. The same run's noise densities and loop, with only the filter's
pole moved (a hand computation on the run's noise tables with the budget's functions, not a
simulation of a changed circuit): the vbp path gives 9.8 ps at the present pole, 1.7 ps at a tenth
of it, 0.60 ps at a thirtieth and 0.19 ps at a hundredth; the I0 source's own noise stays at
0.70 ps. So a pole near 40 kHz (30 times lower: e.g. 30 pF, or a larger resistor where the gate
leakage allows, InuDriftLock: design review of the plan, L2), a filtered vbd in the DAC, and then
a new run of the budget. The loop's bandwidth is held by the bandwidth and peaking rows and is not
a lever here.
