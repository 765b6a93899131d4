# jitter budget: three failures of the budget's own script, found in its first runs at ss

**1. A current noise into vr read 2 pi too large in amplitude.** Seen: the first whole run at ss
(`signoff sim signoff/inudriftlock.toml jitter_budget --corner ss`, 2026-12-20) gave 76.5 ps, the
bias 72.3 ps of it, while the I0 source's own white noise (1.6e-11 A/sqrt(Hz)) and the ring's own
devices gave about the same free-running phase noise at 1 and 10 MHz (-92 and -112 dBc/Hz) and yet
shares 11 times apart. Cause: a current noise S_i into vr moves the frequency by Kc, so
S_phi = Kc^2 S_i / f^2 and the timing S_x = S_phi / (2 pi fv)^2; the script divided by fv^2 alone.
Fix: both paths (bias, DAC, iref, pump) take the same rad^2 -> s^2 factor as the ring,
1/(2 pi f_ring)^2.

**2. The reference mirror's devices fell into no group.** Seen: `KeyError: 'iref'` after the
first .noise decks. Cause: ngspice names a top-level device's noise `onoise_nbr1`, a subcircuit's
`onoise_n.xbias.np0`; the pattern looked for `n.nbr1`. Fix: the pattern takes both forms.

**3. The fits stopped on a missing cell.** Seen: "unknown subckt ... invx2_asap7_75t_r" in the pump's
charge-slope deck. Cause: the bench's cell list had only what the budget's own decks use; the
fits by the pump and TDC benches' functions also use idl_pfd, idl_tdc_delay, idl_mux2 and the
kit's INVx2. Fix: the [[bench]] stanza lists them.
