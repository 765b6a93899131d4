# Loop bench: the behavioural ring sat 72 codes from the transistor ring

**Seen.** InuDriftLock: design review of the first loop, L1 (tt, N = 20, CI run of the first
loop): the settling run's behavioural ring, fitted from the tuning deck, ran 18.3 MHz fast at the
fitted code 366 in the loop's deck; the closed loop settled at 311, and at 311 the transistor
idl_pll ran 26.9 MHz slow with the loop open: the two rings sat about 72 codes (0.5%) apart at one
code, so the settling run's static error, delta and spur were taken at an operating point that
the transistor loop never has. The behavioural div also had 50% duty, a tanh edge and an ideal
source's drive, where the real divider's div is high for 8 input cycles.

**Cause.** The behavioural block's frequency and vr came from the tuning deck (ring, bias, DAC and
buffer), whose surroundings differ from idl_pll's (the pump, the TDC and its pump on vbp, the DAC's
drivers, the divider's load): a few microamps of I0 and the divider's load on the buffer move the
ring by tens of codes (the same review, L2: 1 mV on vbp is about 200 codes).

**Fix.** The loop bench runs the transistor idl_pll with the loop open at the fitted band and code
(3.5 reference cycles) and fits the behavioural block to it: f0 is the transistor ring's
frequency over its last divided cycle, vr0 its mean vr there, and div's high time is the one
measured there (8.01 input cycles at tt). Kc, the ring's load on vr (rr) and the DAC's step stay
the tuning deck's local slopes (codes +-32 about the fitted code). The block's i0 (the current the
deck's own sources deliver) is fitted by up to three open-loop runs of the settling deck at the
same code, and the bench prints the behavioural ring's distance from the transistor ring at that
code in codes (`beh_trans_codes`) and stops when it is over 3. The behavioural div is high for the
measured fraction of a cycle and reaches the PFD and the TDC through the same 200 ohm and two kit
INVx2 as ref (model/beh/idl_vcodiv_beh.sp).

**First attempt.** One correction of i0 (from vr) left the rings 3.59 codes apart at tt and 3.16
at ff (signoff sim, loop bench, 2026-12-20): the sources' output conductance takes about 7% of each
move of i0 (tt: a move of 9.64 uA moved vr by 0.521 mV, not the 0.562 mV that rr alone gives).
Hence the second run's move by the frequency error over Kc, and a third by the secant.
