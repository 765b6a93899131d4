# idl_pump: replica loop rang after a step of vr

**Seen.** With the matched replica (l = 120n PMOS, l = 80n sinks, 20 units) and the amplifier's 500
fF capacitor from vgn to VSS, a 10 mV step of vr (20 ps edges, the pump idle) left r - vr with an
overshoot of 39% of the step at ff (0 C) and 16% at tt; at ff r - vr crossed its final value three
times before it settled, in about 3 ns. A 1.5 pF capacitor only reduced the ff overshoot to 22% and
slowed ss to more than 8 ns.

**Cause.** The replica node r is a high-impedance node (two long devices with little output
conductance) loaded by the replica's large drains and the amplifier's 64-fin input, so its pole sits
close to the loop's unity gain: two poles near crossover.

**Fix.** A 1 kohm resistor in series with the 500 fF capacitor (a zero near 320 MHz). Overshoot 3.5%
at ff, 2% at tt, none at ss, no second crossing of the final value; within 0.1 mV of its final value
after 4.4 ns at tt, 5.4 ns at ss and 2.9 ns at ff (vr 0.45 V), and 15.7 ns at ss with vr at 0.515 V,
the top of its range there (monotonic). The resistor lets more of the sinks' gate kicks through to
vgn: the charge slope near e = 0 at tt moved from 347.5 to 330.0 uA at the same sizes (the same
netlist with its lines reordered gave 323.8 uA, so the measure itself scatters by about 2%).
