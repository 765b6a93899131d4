# Ring: the range missed the plan's margins at the corners

**Seen.** Tuning bench, CI run of the first loop (InuDriftLock: design review of the first loop,
L8): fmax (band 0, code 1023) 6.10 GHz at ss 0 C, 1.7% over the specification's 6.0 GHz and under
the plan's 6.3 GHz; fmin (band 31, code 0) 4.06 GHz at ff 105 C, over the specification's 4.0 GHz.
The range's ratio across corners, fmax at ss 0 C over fmin at ff 105 C, was 1.50 where the plan
needs 6.3 / 3.8 = 1.66.

**Cause.** The band bank's capacitance ratio (node at band 31 over band 0) was about 2.36; process
and temperature move the whole curve by about 0.78 to 1.25 of typical, which that ratio could not
span with the plan's margins at both ends.

**Fix, and the steps tried** (tuning bench's functions run by hand on a few points, schematic):

| change | ss 0 C, band 0, code 1023 | ff 105 C, band 31, code 0 | ss 0 C, band 0/1 overlap |
|---|---|---|---|
| fixed load 115 -> 100 fF, band unit 9 -> 11 fF (15 fins a unit), Cvr 50 -> 200 fF | 6.67 GHz | 3.72 GHz | 17% (not met) |
| and the DAC's unit 0.19 -> 0.23 uA (its diode 16 -> 13 fins) | 6.77 GHz | (as above) | 32% |

The largest band step is band 0 to 1 (about 6% of f with the larger unit), so the DAC's span had to
grow with it; the LSB stays under 1 MHz at band 0 (tt 0 C: 255 nA x 2.83 MHz/uA = 0.72 MHz). The
final sizes (unit 11.5 fF, I0 at half the density, see doc/notes/bias-source-margin.md) are
measured at every corner in doc/runs/tune-*.md.
