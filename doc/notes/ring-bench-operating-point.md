# tune bench: the operating point did not converge with the buffer and its load

**Seen.** The first deck of the `tune` bench (bias, DAC, ring, idl_buf, BUFx12f_ASAP7_75t_R on
clk_out, kit inverters on the code bits) stopped at tt before the transient: dynamic gmin, true
gmin and source stepping all failed, then "Transient op failed, timestep too small" with every
node NaN. The same deck without BUFx12f_ASAP7_75t_R, or without the buffer, converged
(vr 0.574 V with the ring held at its metastable point).

**Cause.** The buffer's first stage is AC-coupled and self-biased at its own threshold by a 1 Mohm
feedback resistor, so in the operating point every inverter of the buffer and of BUFx12f sits at
its switching threshold: a chain of about six high-gain stages that Newton's method could not
settle from any stepping path.

**Fix.** `.options rshunt=1e10` in the bench's deck: 100 pS from each node to ground (at most
70 pA at 0.7 V, far below every device current here) lets the operating point converge. The
transient then starts from that point with o1 held low (`.ic`) and released.
