# Run record: loop bench at the typical corner

Bench `loop` (model/idl_model.py loop, decks in bench/loop_decks.py) through sign-off. tt: 0.70 V,
25 C, N = 20 (5.0 GHz), cscale = rscale = 1. Schematic (transistors; nothing is drawn).

## Second loop (InuDriftLock: design review of the first loop, L1, L3, L4, L5, L7)

SECOND_LOOP_TT

## First loop (superseded by the section above)

Bench `loop` (model/idl_model.py loop) through sign-off:

    signoff run signoff/inudriftlock.toml        (as .ci/run runs it, clean clone, 2026-12-20)
    signoff sim signoff/inudriftlock.toml loop --corner tt --out build/lock   (make lock)

tt: 0.70 V, 25 C, N = 20 (5.0 GHz), cscale = rscale = 1. Schematic (transistors; nothing is drawn).
The figures below are the CI run's (the clean clone of the commit before the transistor run's
start code was changed, see "Transistor run" below).

### Fits and design (simulations of the blocks at the corner)

| quantity | value |
|---|---|
| band, code nearest 5.0 GHz (ring, bias, DAC, buffer; the tuning bench's measure) | band 10, code 366 (5.0034 GHz at code 366 +- 32) |
| ring current, vr | 1.917 mA, 0.432 V |
| Kc at band 10 | 1.931 MHz/uA |
| DAC step | 193 nA |
| pump at kp = 1: DC current, charge slope through the PFD near e = 0 | 172.6 uA, 369.2 uA |
| tau (mux, delay, mux less mux, under the TDC's loads) | 38.3 ps |
| design: kp, bp, Ki, zeta, bandwidth, peaking (the loop's equations) | 1, 0.143, 2^-1, 1.14, 7.2 MHz, 1.1 dB |

### Settling run (ring, buffer and divider behavioural; every other block transistors)

- Open loop, 2 cycles: the ring +18.28 MHz off fv at code 366: preset code 317.
- 64 reference cycles from a stated +10 ps (first measured e +13.4 ps): `locked_settle = 1`,
  within 5 ps of the tail's mean from cycle 48 on; static error (mean e over the last 16 cycles)
  13.8 ps with 7.1 ps of drift across them (not settled: the code walked from 317 to 311, see the
  note on the preset code); delta -9.7 ps; spur -48.7 dBc (from the behavioural ring's phase).
- 2,443 s, 130,948 time points (a largest step of 2 ps) on a machine running eight more benches.
- Plot: docs/lock_tt.png (made from this run's settle.csv by model/plot_lock.py).

### Transistor run (idl_pll on transistors, 10 + 2 cycles)

In the CI run the transistor run started from the settled code 311, at which the transistor ring
and divider ran 0.5% slow (div period 4,021 ps with the loop open): the right count of divided
edges (`count_right = 1`), but e grew from +43 ps to +155 ps over the ten cycles while div's
period closed from 4,021 ps to 4,007 ps: a correction of the right direction that had not yet
caught the frequency error, so `right_sign = 0` and `locked = 0`. Power 1.607 mW; 563 s.

The bench now moves the start code by the transistor ring's own open-loop frequency (3.5 cycles
of the same deck, pen low) before it places ref. Run by hand through the bench's own functions
(`start_code`, `pll_deck`, `judge_trans`) with the CI run's header, netlist, fit, design and
settled code 311 (a work-folder driver; the commit after this record runs the same in CI): the
transistor ring with the loop open at code 311 ran -26.89 MHz off fv (div period 4,021.1 and
4,021.6 ps), so the run started at code 383 (div period 4,000.1 ps with the loop open); over the
ten cycles e went +21.6, +19.3, +16.6, +13.5, +10.1, +6.5, +2.8, -0.9, -4.7, -8.6 ps: ten divided
edges (`count_right = 1`), UP outweighing DN by 71.5 ps over the first three cycles and |e|
shrinking (`right_sign = 1`), so with the settling run `locked = 1`. Power 1.603 mW (the last
four cycles, all analog blocks on VDD). 916 s for the two open-loop runs and the run, 24,175 time
points in the run.

### Run by hand with bad inputs (each exits non-zero and writes nothing)

    env -i PATH=$PATH python3 model/idl_model.py loop          -> exit 1, "missing variable(s) ..."
    python3 model/idl_model.py nosuch                          -> exit 2, "unknown bench 'nosuch'"
    SIGNOFF_PROCESS=nokit ... python3 model/idl_model.py loop  -> exit 1, "process 'nokit' is not one of tt, ss, ff"
    SIGNOFF_VDD=abc ... python3 model/idl_model.py loop        -> exit 1, "can't read a number"

(the last two with every other variable set and an empty run folder, which stayed empty).
