# Run record: loop bench at the slow corner

Bench `loop` (model/idl_model.py loop, decks in bench/loop_decks.py) through sign-off:

    signoff sim signoff/inudriftlock.toml loop --corner ss --out build/loop-ss     (2026-12-21)

ss: 0.665 V, 105 C, N = 24 (6.0 GHz), cscale = rscale = 1.15. Schematic (transistors; nothing is
drawn). Started at 00:45 UTC at the committed bench of that hour (commit c1d5fd0's model, with the
i0 move's sign fixed), on a machine shared with seven more helpers' benches. Not run to its end:
the whole bench takes about an hour of CPU a corner here (tt: 3,751 s), and the run was stopped by
its own process ids before the project's deadline, during its settling run's third block. The
first e was +31 ps where +10 ps was stated (the type-I run's first e was +6 ps with 0 stated);
the cause was not examined; each run measures its own e. No row at ss is judged
from it.

| quantity | value | run |
|---|---|---|
| band, code nearest 6.0 GHz; Kc; DAC step | band 1, code 792 (6.0001 GHz); 2.139 MHz/uA; 165.5 nA | tuning deck's measure, schematic |
| pump at kp = 1: DC current; charge slope; Q0 at kp = 2 (I0 on the node) | 158.7 uA; 337.5 uA; +0.82 fC a cycle (+1.2 codes) | bench/pump_fit.py, schematic |
| tau | 49.7 ps (+24% of 40 ps: the edge of the plan's 25%) | bench/pump_fit.py, schematic |
| design: kp, bp, g, Ki, zeta, bandwidth, peaking | 2, 0.136, 0.236 ps, 2^-1, 1.40, 6.5 MHz, 0.8 dB | the loop's equations |
| transistor idl_pll, loop open, code 792 | -38.50 MHz off fv (109 codes slow); vr 0.45340 V; div high 8.02 input cycles | transistor run (3.5 cycles), schematic |
| behavioural ring's i0, three runs | 1.85517 mA (tuning deck): -55.89 MHz; 1.84704 mA: -40.86 MHz; secant 1.84575 mA: -38.498 MHz | settling deck, loop open |
| beh_trans_codes (code 792) | -0.01 | settling deck against transistor run |
| TDC's vcm at the open-loop run's end | 0.153 V (review L6, the TDC's branch) | settling deck |
| preset: 792 + 108.8 - 1.2 | 899 (108 codes from the top of [16, 1007]) | |
| type-I run at 899, 7 cycles | e 5.96, 7.82, -0.06, -10.62, -20.94, -31.23, -40.89 ps: 47.6 codes high (each cycle 28.9, 44.8, 49.8, 55.7, 59.0); start code 851 | settling deck, pen high, code held |
| settling run from 851, e0 stated +10 ps (first e +31.0 ps) | every fourth cycle e/code: 31.0/851, 25.7/852, 14.3/852, 5.0/853, -1.9/852, -6.0/852, -8.6/852, -10.6/851, -11.6/851, -12.6/850, -12.8/850, -13.0/849; blocks to 32 and 48 cycles: tail mean -7.79, -12.65 ps, drift -7.52, -0.75 ps, bit density 0.4375, 0.3125: not settled; stopped during its third block (01:20 UTC) | settling run (ring and divider behavioural) |

The transistor ring at the fitted code ran 109 codes slow at ss, where the tuning deck's fit put
5.99 GHz there: the fit from the transistor idl_pll's own run (review L1) moved the preset by that
much, and the type-I run's estimates grew with e (29 to 59 codes), as at tt and ff: the pump's
charge is not linear in e beyond a few ps (docs/notes/loop-pump-slope.md) and the loop's charge
at e = 0 builds slowly (docs/notes/loop-pump-q0.md).
