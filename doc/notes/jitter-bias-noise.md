# jitter at the slow corner: the bias mirror's noise through vbp misses the 5 ps row

**Seen.** The jitter budget at ss (0.665 V, 105 C, N = 24, 6 GHz; `signoff sim
signoff/inudriftlock.toml jitter_budget --corner ss`, 2026-12-20, doc/runs/jitter.md) estimates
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
(doc/plots/phase_noise_ss.png). The DAC's own reference (Npr, Nnd, Nnm and the PMOS diode Npd at 3 uA,
gate vbd on 200 fF with no resistor) is the same kind of path, 2.1 ps at code 791.

**Fix proposed then (the bias and the DAC were other blocks' files).** Move the vbp pole down and
keep the mirror's devices quiet. The same run's noise densities and loop, with only the filter's
pole moved (a hand computation on the run's noise tables with the budget's functions, not a
simulation of a changed circuit): the vbp path gives 9.8 ps at the present pole, 1.7 ps at a tenth
of it, 0.60 ps at a thirtieth and 0.19 ps at a hundredth; the I0 source's own noise stays at
0.70 ps.

**Seen again at the merge.** The model bench at ss (CI run of 8ac3925) estimated 13.9 ps: the bias
block 13.5, iref's bench mirror 3.1, the DAC 1.6, the ring 0.45. Device by device (the same run's
noise tables through the budget's own functions, by hand): I0's filter resistor Rf0 alone 12.8 ps,
the NMOS diode Nnd 3.2, the bench's iref mirror 2.2 and 2.1, Nnm 1.9, Npd 1.5, the DAC's reference
chain 0.7 to 0.9 a device, I0's source Np0 0.65, vbn's resistor Rfn 0.54 (its noise enters the
iref node and so I0's branch). The resistor, not the mirror, was the largest source: its noise
voltage reaches vr through Np0's gm (about 25 mS), and below its pole it is 4kTR, so at a fixed
pole its share falls as 1/C, not as the pole.

**Fix (made, analog/idl_bias.sp and analog/idl_dac.sp, commit 2191eb4).** I0's gate filter keeps
100 kohm (Np0's gate current, 0.4 nA at ss 105 C, flows in it; a larger resistor would move I0)
and takes 25 pF in place of 1 pF: pole 64 kHz, 48 kHz at ss. The DAC's vbd gets its own filter,
100 kohm from its diode with 5 pF (pole 320 kHz). Both capacitors are MOM (no gate leakage, which
would flow in the resistors), about 5,000 and 1,000 um2 at an estimated 5 fF/um2. The sizes came
from the same hand computation with the changed circuit's .noise (the merge run's ISF and loop):
Cf0 10, 20, 25 or 30 pF gave 2.6, 1.6, 1.4 or 1.3 ps in all, and the bias, iref and DAC together
1.3 ps at 25 pF and 5 pF, inside the architecture's 1.5 ps for bias and DAC (InuDriftLock:
architecture and budgets, section Budgets). The model bench at ss with the change: 1.44 ps
(doc/runs/jitter.md, attempt 1). The DC operating point did not move (tuning bench at tt,
doc/runs/jitter.md); what the slower filters ask of the decks and of the IP's start is in
doc/notes/bias-filter-start.md.
