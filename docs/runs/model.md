# Run record: the model bench `model`

Bench `model` (`python3 model/idl_model.py model`, code in model/idl_loopmodel.py) through sign-off,
one corner at a time, one ngspice process at a time, from the project's root:

    make cosim vco
    signoff sim signoff/inudriftlock.toml model --corner ss --out build/model-ss
    signoff sim signoff/inudriftlock.toml model --corner ff --out build/model-ff
    signoff sim signoff/inudriftlock.toml model --corner tt --out build/model-tt
    python3 model/plot_transfer.py build/model-tt/spec/model/tt/transfer.csv docs/model_transfer_tt.png

Runs of 2026-12-20 at commit 1f0c4f4-era sources (the bench's code as committed with this record),
on a machine shared with seven other helpers' runs. Every figure below is from the **model**: the
behavioural loop (model/idl_loop.cir: the phase-domain ring and divider of model/idl_vco.va in
OpenVAF, PFD, pump, TDC and DAC as fitted behavioural elements, the integral filter
rtl/idl_integral.sv in d_cosim) with its parameters fitted from **schematic** (transistor) runs of
the blocks at the same corner, made by the same bench run. Nothing is read from another bench.

## What the bench does (and what it assumes)

- The ring's laws at 0 and 105 C (the header's own .temp replaced): five tuning runs a temperature
  (bench/tune.py `measure`; bands 0 and 31 at codes 0 and 1023, band 15 at code 512), then
  vr = v1*(I/iref)^beta (least squares over the five), f = (I/iref)^alpha(band)/r(band) with alpha
  linear in band (from bands 0 and 31) and r quadratic through bands 0, 15 and 31. At tt, 0 C a
  line through bands 0 and 31 alone (an earlier form of the bench) missed band 15 at code 512 by
  1.0% in f (4.276 GHz against 4.318 GHz measured), so the fifth point stays.
- The pump and the TDC at both temperatures (bench/pump_fit.py): DC current at each kp, the charge
  slope through the PFD near e = 0 and Q0 (mean charge per cycle of the +-4 ps runs, read from
  `pump_slope`'s own logs) at kp = 1, taken to other kp by the DC current; tau.
- Each channel N = 16..24 designed as the logic would set it: the band nearest N x 250 MHz at code
  512 (the band search), the code that reaches fv there (moved by Q0/(T x Ilsb)), Kc = alpha*f/I;
  one kp and one Ki = 2^-k a channel for both temperatures (kp: bp nearest 0.15, 0.135 for
  N >= 22, at the worse end; k: the largest Ki with zeta >= 1 at both ends).
- The behavioural TDC takes its density's gain as 1/(2 tau) and its zero as 0: the TDC bench's
  fitted gain and zero need that bench's own run (hours), which this bench does not make.
- Each channel and temperature end: one behavioural run of 500 reference cycles, a reference phase
  step of +tau/2 at cycle 80 and back at cycle 290; the loop's equations (bp, bi) fitted by least
  squares to div's response over both windows (10 cycles before each step to 200 after), and
  `bw_mhz`, `peaking_db` are that fitted transfer's. The transfer read directly from the
  responses' spectrum is printed beside it; it scatters by up to about 10% in bandwidth and
  0.15 dB in peaking from one numerical setting to the next (the TDC's and the code's
  quantisation over 200 cycles), which is why the fit is the figure. A run stops the bench when
  the fit misses by more than 5% rms of the step, or the code was outside [16, 1007] or spread
  over more than 8 codes in the 60 cycles before the first step.
- Model errors on record: docs/notes/model-*.md (edges read between time points, a singular
  matrix at vr, the phase moved before the first edge, the bandwidth grid, the pump's slope across
  temperature).
