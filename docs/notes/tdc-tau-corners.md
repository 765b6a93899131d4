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

**Fix.** The RC form: the resistor moves only with rscale (1.15 at ss, 0.85 at ff) and the gate
load little, so its share of tau spreads less than a transistor's. 27 kohm (from 30 kohm, to
centre the TDC's tau: about 37.5 ps at tt). The TDC bench prints tau at each corner (its run
record); the margin left at ss and ff is a few per cent, not more, because the muxes' share of tau
(about a third) still spreads as the kit does.
