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

Case C3 of the second review of the plan (bench ramp only): two more runs start from a placed
code near an end of the code. The loop is placed by the override (DAC_OVR, BAND_OVR, then OVR = 3
for 6,000 cycles, then released) at the lock code of a band inside the search's band +-2 (the
boundaries the search measured), the one nearest the end that the ramp's drift approaches: run A
heats from 0 to 105 C, run B cools from 105 to 0 C, each one leg of the ramp at its rate (50 us)
and 3,000 cycles held after it. A run is made where the fitted law carries its placed code across
the hop threshold (51 or 972); its hop is then required, and the bench fails without it.

Runs: `make ramp` on a clean clone of 49f5dcd (the logic's ref clock a quarter period after ref,
doc/notes/model-cosim-ref-edges.md), the six benches side by side with `make start`'s three (nine
ngspice processes on eight cores), 2026-12-23 06:09 to 06:23 UTC. Model, fitted to the schematic's runs. The picture of the
run at tt is doc/plots/ramp_tt.png.

## Bench ramp (0 to 105 C and back in 100 us)

| corner | N, kp, Ki | start | segment | slips | largest \|e\| | hops up, down |
|---|---|---|---|---|---|---|
| tt | 20, 2, 2^-1 | band 9, code 448 | ramp | 0 | 34.20 ps | 1, 0 |
| | | | C3 A (band 9, code 447 at 0 C, heating) | 0 | 6.76 ps | 1, 0 |
| | | | C3 B (band 11, code 608 at 105 C, cooling) | 0 | 31.00 ps | 0, 1 |
| ss | 24, 2, 2^-1 | band 2, code 755 | ramp | 0 | 9.76 ps | 0, 0 |
| | | | C3 A (band 1, code 118 at 0 C, heating) | 0 | 21.10 ps | 1, 0 |
| | | | C3 B: not due (below) | | | |
| ff | 16, 1, 2^-2 | band 23, code 557 | ramp | 0 | 38.01 ps | 2, 1 |
| | | | C3 A (band 21, code 110 at 0 C, heating) | 0 | 37.80 ps | 4, 0 |
| | | | C3 B (band 25, code 255 at 105 C, cooling) | 0 | 12.27 ps | 0, 1 |

- ramp_slips and ramp_error: 0 slips and 34.20 / 21.10 / 38.01 ps at tt / ss / ff, against 0 and
  50 ps. lol stayed low, lock was held at the end (STATUS 0x31) and the out-of-range flag did not
  rise at any corner. Hops over the bench: 2 up and 1 down at tt, 1 and 0 at ss, 6 and 2 at ff.
- The largest errors are at hops: at tt the main ramp's hop 9 to 10 near 70 C reaches 34 ps, and
  C3 B's hop 11 to 10, 31 ps. The plan's budget line (a hop at most 20 ps, the ramp at most 25 ps)
  is missed at tt and ff.
- At ss, N = 24, the ring's code moves by only 339 to 354 codes over 105 C against a band step of
  about 640 codes: band 2 locks at code 415 at 105 C and 754 at 0 C, band 3 past 1023. No start
  inside the search's bands is carried across 972 by cooling, so no hop down can occur at this
  channel and run B is not made; the bench says so in its log.
- CPU (a loaded machine): 766.2 / 682.3 / 740.4 s at tt / ss / ff, of them 249 to 254 s for the
  fits and 428 to 517 s for the one ngspice run (215,033 to 236,539 reference cycles).

Earlier runs, with the logic's ref clock on ref itself, where d_cosim could drop a ref edge of the
logic's whenever div's followed it within a picosecond (doc/notes/model-cosim-ref-edges.md): at
87af7db (this deck otherwise) 0 slips and 34.34 / 21.20 / 39.08 ps with the same hops; at 8d70f7c
(the same fits; the records through analog bridges, the search's largest step 250 ps, and C3's
placed runs over both legs, with a judged ramp to 105 C between them) 0 slips and 34.06 / 20.94 /
39.98 ps, with the same hops in the main ramp. A first run at 386a713 placed C3 B at ff in band 28,
outside the search's bands: its three hops used the share table's reset values and reached 315 to
328 ps. The placements are now kept inside the search's band +-2.

## Bench ramp10 (the same ramp in 10 us, stretch rows)

| corner | slips | largest \|e\| | hops up, down | STATUS at the end |
|---|---|---|---|---|
| tt | 0 | 1,229.8 ps | 1, 0 | 0x20 (acquiring) |
| ss | 0 | 211.0 ps | 0, 0 | 0x31 (locked) |
| ff | 2 | 2,299.1 ps | 1, 0 | 0x20 (acquiring) |

- Both stretch rows are missed at every corner but ss's slips. The 10 us ramp asks the code to move
  about 0.50 / 0.28 / 0.59 codes a cycle at tt / ss / ff (626, 354 and 743 codes in 1,250 cycles),
  while the integral path moves at most Ki a cycle (0.5, 0.5 and 0.25): at tt and ff the TDC stays
  saturated, the drift-rate path skips those blocks (doc/notes/rtl-rate-acquisition.md), and the
  proportional path alone holds the rest as a static error. At ff the loop slipped out and back
  within one lock window, so the count stayed right and lol did not rise.
- CPU: 390.1 / 404.2 / 394.0 s, of them 250 to 255 s for the fits and 140 to 149 s for the run
  (450 / 454 / 449 s at 8d70f7c, with 1,229.6 / 243.1 / 2,300.2 ps; 1,229.7 / 242.6 / 2,299.6 ps at
  87af7db).

## Why these benches are not in CI

CI's budget is 3 hours of bench CPU in one run (10,800 s); the CI runs of e4e541b used 9,482 s on
five cores and 9,837 s on two (9,910 s at 303e03d), the circuit fault's reruns of the model bench
(720 to 780 s) included, which leaves about 960 s for three corners. Three recorded attempts at a ramp bench that fits:

1. 8d70f7c, the bench as first built: 850 to 1,148 s a corner (fits 262 to 281 s, the run 570
   to 886 s), ramp10 about 450 s; about 4,400 s at three corners.
2. The dummy swing that holds the step near 20 ps while pen is high, at 1 GHz and at 500 MHz in
   place of 2 GHz (largest steps near 40 and 80 ps), on the cold start and the main ramp at tt
   (runs by hand at b21ca15 with the bench's fits): 300 and 247 s of ngspice CPU
   against 335 s, and the largest |e| 34.50 and 47.97 ps against 33.68 ps. Not taken: at 500 MHz
   the hop's transient is not resolved (14 ps off), and 1 GHz saves 11%. The time points a cycle
   come mostly from the loop's own events and edges, not from the largest step.
3. 87af7db (taken): the records' 16 analog bridges (lock, lol, cal_fail and 13 bits of read
   data) replaced by ngspice's event table (eprint), since each bridge output is loaded at every
   time point (on 20,000 cycles of search the deck's CPU fell from 10.1 to 8.2 s); the search's
   largest step 500 ps in place of 250 ps (5.2 s, half the time points, with the same counts,
   band, code and lock cycle on the same fits); C3's placed runs one leg each (79,000 cycles of
   loop after the search in place of 119,500). The bench cost 652 to 744 s a corner and ramp10
   376 to 391 s at 87af7db, and 682 to 766 s and 390 to 404 s at 49f5dcd (above), all on a loaded
   machine.

What is left is the floor of this bench as the specification asks it: the fits, about 260 s a
corner (the ring at four temperatures, about 35 s each; the pump and the TDC at two, about 71 s
each, of which the TDC's transfer 35 to 44 s and the pump's charge 26 s); the search's 157,064
cycles at about 0.26 ms; and the loop's 79,000 cycles at about 5 to 6 ms each (about 220 time
points a cycle at the 20 ps step that the model bench's accuracy sets). About 650 to 770 s a
corner, so about 2,200 s at three corners and 1,200 s more for ramp10, against the 960 s left. The ramp rows
stay in signoff/pending with these figures, and `make ramp` runs them.
