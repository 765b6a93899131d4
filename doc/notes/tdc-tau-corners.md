# TDC: tau over the corners

**Seen.** tau as the TDC itself sees it (c2a - c1a at the gate's inputs less e at the pins, both
select states; hand runs of the bench's deck with div from a source, 2026-12-20) with the first
cut's delay (two lvt inverters, the first into 8 + 8 fins of gate): 42.4 ps at tt, 56.8 ps at ss
(0.665 V, 105 C): +42% over the plan's 40 ps, outside its +-25%. The loop bench's fit (mux, delay,
mux less one mux, outside the TDC) read 38.3 ps at tt and 49.7 ps at ss: the TDC adds 4 to 7 ps
to it (its own loads and paths), and more at ss.

**Cause.** A delay of transistors alone moves with the kit's speed: ss over ff was 1.56 for the
first cut's chain in the fit's deck, against 50 / 30 = 1.67 for the whole +-25% window, and 1.6
in the TDC; centring alone leaves about 1% at each end.

**Tried** (the fit's deck, tt / ss / ff in ps, ss over ff):
- lvt chain, 8 + 8 fins of load (first cut): 38.30 / 49.69 / 31.78, 1.56
- rvt first stage: 41.54 / 54.68 / 33.97, 1.61; sram first stage: 1.71; rvt both: 1.67 (worse:
  at 0.7 V the kit's higher thresholds spread more with process than the hot corner gains)
- slvt chain, 10 fins of load: 36.77 / 47.02 / 31.08, 1.51; 7 fins: 32.65 / 42.07 / 27.44, 1.53;
  in the TDC 36.4 / 48.4 / 29.7 ps (1.63: ff under 30 ps)
- slvt inverter, 30 kohm into a 1 + 1 fin gate load, slvt inverter: 34.72 / 43.78 / 29.22, 1.50;
  in the TDC 38.4 / 50.0 / 31.5 ps

**Fix, first step (committed).** The RC form: the resistor moves only with rscale (1.15 at ss,
0.85 at ff) and the gate load little, so its share of tau spreads less than a transistor's; the
inverters are slvt. 27 kohm. The bench `tdc` (doc/runs/tdc.md) then measured tau 38.24 ps at tt,
50.27 ps at ss and 31.09 ps at ff: ss is still 0.5% over the window's top (50 ps). Not met.

**Cause of what is left.** The resistor's share is only about 12 ps of the 38 at tt (0.4 ps a
kohm in the fit's deck: 34.72 ps at 30 kohm, 33.51 ps at 27 kohm); the muxes' share and the
slvt stages still spread as the kit does, and in the TDC ss over ff stays near 1.59 against the
window's 1.67, so centring leaves about 2% at each end.

**Next (not run on the bench).** ss over ff is 1.62 in the TDC; the centre of the window for
that ratio is 49.3 ps at ss and 30.5 ps at ff, 1.4% from each end. By the 0.4 ps a kohm above
(about 0.46 at ss and 0.34 at ff) that is 25 kohm (an estimate); fit() with 25 kohm read 49.28 ps at ss
(50.22 ps with 27 kohm in the same form, doc/runs/tdc.md). The three corners must be rerun on
the bench before the cell changes. For real margin the delay needs a share that does not follow the kit's speed
at all (a current-starved stage from the bias block's iref-derived current, which needs vbn into
idl_tdc_delay: a port change of the leaf, and of the loop's tau fit that instantiates it).

## Attempt 1 at tau at the corners: 25 kohm (2026-12-21)

**Change.** idl_tdc_delay's resistor 27 kohm to 25 kohm, in a copy of the tree at commit 2ad3f1d,
run through `signoff sim ... tdc` at ss, ff and tt (doc/runs/tdc.md, third round). Not committed.

**Figures** (tau at the gate, ps, the bench's mean over the cycles inside +-0.75 of its estimate):
ss 48.70 at N = 16 and 48.70 at N = 24 (the bench ran to its end: 2.6% inside the top);
ff 30.12 at N = 16 (0.4% inside the bottom), N = 24 not run; tt 37.37 at N = 16, N = 24 not run.

**Why it fell short.** The bench did not finish at tt and ff, so it printed no tau there, and the
ff figure sits 0.12 ps from the window's edge:
- ff: at N = 16 the six points gave bit 0 in two cycles only, 6.7 ps apart (the bench asks for two
  cycles of each bit spread over 0.3 tau), so the charges could not be fitted and the bench stopped
  before N = 24. The tau above is read from its cycle table (tdc_16.csv).
- tt: N = 16 ran; N = 24's calibration run found no operating point ("Transient op failed,
  timestep too small", the first kit inverter's input), as the convergence note's item 2 at
  N = 24 once did.
The cell keeps 27 kohm: the three corners were not all measured inside by runs that ended.

**What the runs say for the next step.** From 27 to 25 kohm tau moved -1.57 ps at ss and -0.97 ps
at ff (0.79 and 0.49 ps a kohm, against the 0.46 and 0.34 estimated above). The same margin at
both ends (about 1.5%) falls near 25.7 kohm by those slopes (ss about 49.2 ps, ff about 30.4 ps,
an interpolation). The bench must first finish at every corner with its one cycle a point: two
cycles at the points nearest zero, or an order of points that turns the integrator over, and an
operating point for N = 24 that does not hang on the cell's resistance.
