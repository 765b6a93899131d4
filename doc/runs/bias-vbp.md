# Run record: vbp and I0 against the consumers of the bias (design review of the first loop, L2)

The deck: one operating point with seven copies side by side, each an idl_bias fed 10 uA through a
bench PMOS mirror, its I0 through an ammeter into vr, vr loaded by an NMOS diode (200 fins,
nmos_lvt, l=20n: vr about 0.39 V at tt, near the running ring's; a DC point needs a DC load, and
the ring has none), and: (1) the bias alone; (2) with idl_dac at code 1023 on vbp, its output into
its own NMOS diode so that its current does not move vr; (3) with the DAC and idl_tdc (ref and div
low, idle); (4 to 7) with the DAC, the TDC and idl_pump (nu = 4, as idl_pll, idle: up low, dnb
high) at kp = 00, 01, 10, 11. Static levels come from DC sources through 2 kohm (the "before" run
used kit INVx1 inverters). `.options rshunt=1e10`. A shift is I0's (or the DAC's full-scale
current's) change against copy (1) (or (2)), in DAC codes of that corner's LSB (the DAC's
full-scale current over 1023).

## Before: the first loop's idl_bias (vbp = I0's gate, behind 100 kohm and 1 pF)

Run 2026-12-20 at tt with a scratch deck generator equal to the one above (`.op`; the "before"
deck is the same as the bench's `vbp_shift` but for the static levels from INVx1), schematic:

| case | tt 0 C: vbp shift | I0 shift | DAC shift | tt 105 C: vbp shift | I0 shift | DAC shift |
|---|---|---|---|---|---|---|
| DAC | 0.0000 mV | -0.00 codes | 0 | +0.0000 mV | -0.00 codes | 0 |
| DAC + TDC | +0.0001 mV | -0.01 | -0.00 | +0.0002 mV | -0.02 | -0.00 |
| + pump, kp = 00 | -0.0034 mV | +0.45 | +0.05 | +1.2654 mV | -117.50 | -13.16 |
| + pump, kp = 01 | -0.0212 mV | +2.80 | +0.30 | +0.9496 mV | -88.25 | -9.88 |
| + pump, kp = 10 | -0.0212 mV | +2.80 | +0.30 | +0.9496 mV | -88.26 | -9.88 |
| + pump, kp = 11 | -0.0389 mV | +5.14 | +0.55 | +0.6335 mV | -58.95 | -6.60 |

(tt 0 C: I0 1.8773 mA, vbp 0.36596 V, I0's gm 29.4 mS, LSB 209.7 nA; tt 105 C: I0 1.9984 mA,
vbp 0.40121 V, gm 23.8 mS, LSB 237.0 nA; the DAC then had its 16-fin diode.) At 0 C the consumers'
gate tunnelling pulls vbp down (kp = 11, both segments' gates on vbp, moves it most); at 105 C the
off kp segments' transmission gates leak VDD into vbp and dominate (kp = 00 moves it most).

## After: idl_bias with I0's own diode and filter, vbp a diode node

The tuning bench's check (`vbp_shift` in bench/tune.py, the deck above), printed as
vbp_shift_codes (the largest |I0 shift| + |DAC shift| over the six cases) in every tuning run;
the cases' shifts are in each run's command.log. Schematic.

| corner | 0 C | 105 C | run |
|---|---|---|---|
| tt | 0.006 codes (largest DAC shift 0.005, I0 0.000) | 0.208 codes (kp = 00: I0 -0.052, DAC -0.156) | signoff sim ... tune --corner tt, 2026-12-21 |
| ss | 0.005 codes (largest DAC shift 0.005) | 0.191 codes (kp = 00: I0 -0.064, DAC -0.127) | signoff sim ... tune --corner ss, 2026-12-21 |
| ff | 0.006 codes (largest DAC shift 0.005) | 0.227 codes (kp = 00: I0 -0.046, DAC -0.181) | signoff sim ... tune --corner ff, 2026-12-21 |

Under one code at every corner and both temperatures. The pump's off kp gates still leak into
vbp; the shift that remains is mostly the DAC's (its reference sits on vbp), through the vbp
diode's 1/gm.
