# Run record: closing the loop on behavioural blocks, then swapping in transistors

> The loop bench's IDL_BEH switch (blocks run behavioural by hand, and the nominal closure) that the
> runs below used was removed in the second loop (review of the first loop, L1 to L7); the runs stand
> as a record of the first loop only.

One line a swap: which blocks were transistors, locked or not, the static error, and the run.
All at tt (0.70 V, 25 C, N = 20, 5 GHz), the logic (rtl/idl_integral.sv) in d_cosim through
bridges and kit inverters in every run. The ring, its buffer and the divider are one behavioural
block (model/beh/idl_vcodiv_beh.sp) in every settling run; the last line is the whole idl_pll on
transistors. Runs 0 to 4 were made by hand (`IDL_BEH=<blocks> ... python3 model/idl_model.py
loop`, and the same deck through a work-folder driver for swaps 1 to 4, which used the fit below
and not the bench's own); they used the settling run as it then was: 48 cycles from a stated
+40 ps (the first measured e was +25 to +29 ps: the reference's drivers were then taken as 12 ps,
they are about 25 ps), pump at nu = 8 sized from its DC current. Their static errors are the mean
of e over the last 16 cycles while the slow tail of doc/notes/loop-settling-tail.md was still
decaying, not settled values.

Fit used by swaps 1 to 4 (tuning bench's functions, tt, by hand): band 10, code 368 for 5.000 GHz,
Kc 1.93 MHz/uA, ring load 58 ohm, DAC step 193 nA.

| # | transistors | behavioural | locked | static error | run |
|---|---|---|---|---|---|
| 0 | none (nominal operating point) | bias, DAC, PFD, pump, TDC | 1 | 0.86 ps (320 cycles from +100 ps, settled after 104) | by hand, IDL_BEH=all, 257 s |
| 1 | bias | DAC, PFD, pump, TDC | 1 | 8.3 ps (tail, 48 cycles) | by hand, 246 s |
| 2 | bias, DAC | PFD, pump, TDC | 1 | 8.9 ps (tail, 48 cycles) | by hand, 377 s |
| 3 | bias, DAC, PFD | pump, TDC | 1 | 10.6 ps (tail, 48 cycles) | by hand, 516 s |
| 4 | bias, DAC, PFD, pump (nu = 8) | TDC | 1 | 12.0 ps (tail, 48 cycles; e flat at -12 ps: bp about 0.39, doc/notes/loop-pump-slope.md) | by hand, 714 s |
| 5 | bias, DAC, PFD, pump (nu = 8), TDC | none (ring, buffer, divider: the behavioural block) | 1 | 10.5 ps (tail, 48 cycles); delta -4.2 ps, spur -45.6 dBc | `signoff sim signoff/inudriftlock.toml loop --corner tt` (bench as it then was, its own fit: band 10, preset code 320 after the open-loop run's +17.9 MHz), settling run 1,169 s |
| 6 | everything: idl_pll (ring, buffer, divider too) | none | count right, correction of the right sign (not a settling run) | e from +774 ps to +356 ps over 10 cycles (the start-up run then had the ring's path alone, so ref was placed 750 ps off); power 1.64 mW | by hand through the bench's functions, 10 + 2 cycles, 555 s |
| 7 | bias, DAC, PFD, pump (nu = 4, sized from its charge slope), TDC | none (ring, buffer, divider: the behavioural block) | 1 | 13.8 ps (mean of the last 16 of 64 cycles from +10 ps; still moving 7.1 ps across them: not settled) | CI run (signoff run, clean clone), settling run 2,443 s |
| 8 | everything: idl_pll on transistors, from code 383 | none | count right, correction of the right sign | e from +21.6 ps to -8.6 ps over 10 cycles; power 1.60 mW | the bench's functions by hand with the CI run's fit and settled code, 916 s (doc/runs/loop-tt.md) |
