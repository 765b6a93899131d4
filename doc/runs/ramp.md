# Drift tracking over temperature (benches ramp and ramp10)

Benches `ramp` and `ramp10` of bench/sweeps.toml (`make ramp`, model/idl_ramp.py) run the model's
loop with the whole logic in d_cosim (model/idl_loop_ctrl.cir): the ring's laws fitted to the
schematic at 0, 35, 70 and 105 C and piecewise linear between them in the die's temperature (an
input node of the VCO model), the pump's charge slope and Q0 and the TDC's zero fitted at 0 and
105 C and linear between them, the TDC's delay the mean of its two fits. Each run is a cold start
at 0 C at the corner's own channel (bring-up over the bus, band search, lock); 8,000 cycles after
the search the die goes from 0 to 105 C and back, linearly, in 100 us (ramp) or 10 us (ramp10),
with the hops, the gear and the drift-rate path live. e is the VCO model's phase output read at
each ref edge, unwrapped, so a slip is a step of one reference period. Every judged segment must
begin with lock held for the 1,024 cycles before it.

Case C3 of the second review of the plan (bench ramp only): two more ramps start from a placed
code near an end of the code. The loop is placed by the override (DAC_OVR, BAND_OVR, then OVR = 3
for 6,000 cycles, then released) at the lock code of a band inside the search's band +-2 (the
boundaries the search measured), the one nearest the end that the ramp's drift approaches: run A
heats from 0 C, run B cools from 105 C (after a ramp to 105 C that is judged too). A run is made
where the fitted law carries its placed code across the hop threshold (51 or 972); its hop is
then required, and the bench fails without it.

Runs: `make ramp` on a clean clone of 8d70f7c, the six benches side by side (with one model bench
beside them), 2026-12-23 02:12 to 02:32 UTC. Model, fitted to the schematic's runs. The picture of
the run at tt is doc/plots/ramp_tt.png.

## Bench ramp (0 to 105 C and back in 100 us)

| corner | N, kp, Ki | start | segment | slips | largest \|e\| | hops up, down |
|---|---|---|---|---|---|---|
| tt | 20, 2, 2^-1 | band 9, code 448 | ramp | 0 | 34.06 ps | 1, 0 |
| | | | C3 A (band 9, code 447 at 0 C) | 0 | 12.93 ps | 1, 0 |
| | | | to 105 C | 0 | 7.23 ps | 0, 0 |
| | | | C3 B (band 11, code 608 at 105 C) | 0 | 30.66 ps | 0, 1 |
| ss | 24, 2, 2^-1 | band 2, code 756 | ramp | 0 | 9.29 ps | 0, 0 |
| | | | C3 A (band 1, code 118 at 0 C) | 0 | 20.94 ps | 1, 0 |
| | | | C3 B: not due (below) | | | |
| ff | 16, 1, 2^-2 | band 23, code 557 | ramp | 0 | 38.79 ps | 2, 1 |
| | | | C3 A (band 21, code 110 at 0 C) | 0 | 39.98 ps | 4, 1 |
| | | | to 105 C | 0 | 38.84 ps | 1, 0 |
| | | | C3 B (band 25, code 255 at 105 C) | 0 | 39.24 ps | 1, 1 |

- ramp_slips and ramp_error: 0 slips and 34.06 / 20.94 / 39.98 ps at tt / ss / ff, against 0 and
  50 ps. lol stayed low, lock was held at the end (STATUS 0x31) and the out-of-range flag did not
  rise at any corner.
- The largest errors are at hops: at tt the main ramp's hop 9 to 10 near 70 C reaches 34 ps, and
  C3 A's hop across the same boundary, after the first hop's rewrite of its shares, 13 ps. The
  plan's budget line (a hop at most 20 ps, the ramp at most 25 ps) is missed at tt and ff.
- At ss, N = 24, the ring's code moves by only 339 to 354 codes over 105 C against a band step of
  about 640 codes: band 2 locks at code 415 at 105 C and 754 at 0 C, band 3 past 1023. No start
  inside the search's bands is carried across 972 by cooling, so no hop down can occur at this
  channel and run B is not made; the bench says so in its log.
- CPU (loaded machine): 1,148 / 850 / 1,106 s at tt / ss / ff, of them 262 to 281 s for the fits
  and 570 to 886 s for the one ngspice run (227,533 to 277,039 reference cycles).

A first run at 386a713 placed C3 B at ff in band 28, outside the search's bands: its three hops
used the share table's reset values and reached 315 to 328 ps. The placements are now kept inside
the search's band +-2.

## Bench ramp10 (the same ramp in 10 us, stretch rows)

| corner | slips | largest \|e\| | hops up, down | STATUS at the end |
|---|---|---|---|---|
| tt | 0 | 1,229.6 ps | 1, 0 | 0x20 (acquiring) |
| ss | 0 | 243.1 ps | 0, 0 | 0x31 (locked) |
| ff | 2 | 2,300.2 ps | 1, 0 | 0x20 (acquiring) |

- Both stretch rows are missed at every corner but ss's slips. The 10 us ramp asks the code to move
  about 0.50 / 0.28 / 0.59 codes a cycle at tt / ss / ff (626, 354 and 743 codes in 1,250 cycles),
  while the integral path moves at most Ki a cycle (0.5, 0.5 and 0.25): at tt and ff the TDC stays
  saturated, the drift-rate path skips those blocks (doc/notes/rtl-rate-acquisition.md), and the
  proportional path alone holds the rest as a static error. At ff the loop slipped out and back
  within one lock window, so the count stayed right and lol did not rise.
- CPU: 450 / 454 / 449 s, of them 268 to 275 s for the fits.

## Why these benches are not in CI

A cold start is 157,064 reference cycles of band search before any ramp, and the model's deck
costs about 0.55 ms of CPU a cycle in the search and about 6 ms a cycle in the loop. With their
fits at four temperatures, bench ramp costs 850 to 1,150 s a corner and ramp10 about 450 s: about
4,400 s at three corners. The CI run of 303e03d summed 9,910 s of bench CPU on two cores of its 3
hours (10,800 s), the circuit fault's reruns of the model bench (about 870 s) included, which
leaves 890 s; so the ramp rows stay in signoff/pending with these figures, and the benches run
here (doc/runs/ci.md).
