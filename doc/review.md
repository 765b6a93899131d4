# InuDriftLock: review table

Each finding of "InuDriftLock: design review of the plan" (R1 to R9), each case of the second
review of the plan (C1 to C3, cases found by reading the plan and the specification, nothing
simulated then) and each finding of its "Review of the first loop" (L1 to L9), with the test or run
that shows it closed, or the open item (signoff/pending) that says it is not yet. "Closed" stands only where the named run was made and its figure is in
doc/runs/.

| id | finding, in short | where it is handled | test or run | state |
|---|---|---|---|---|
| R1 | TDC gating followed the clocks' high times (mask = earlier clock): bang-bang, 30 to 50 ps static error | idl_tdc_gate: edge-triggered pulses up = c1a.!c2a, dn = c2a.!c1a, reset about 100 ps after the later rising edge | bench `tdc` (bench/tdc.py): density against edge difference, div from the real divider at N = 16 and 24, the loop's own bias and drivers | closed: gain -6.0% / -1.0% / -11.2% of 1/(2 tau) at tt / ss / ff, zero -0.35 / +0.56 / -1.03 ps from the PFD's, saturated at +-2 tau (bench `tdc`, schematic, doc/runs/tdc.md) |
| R2 | TDC integrator's UP/DN mismatch multiplied the whole overlap | idl_tdc_cp driven by the non-overlap pulses only; its DN sink's gate on vcm, so UP's and DN's idle currents are equal by construction | bench `offset` (30 seeds, bench/offset.py) | closed: 3-sigma offset 5.19 / 8.19 / 3.97 ps at tt / ss / ff over 30 seeds (CI run of fb5df79; 21.2 / 18.5 / 21.7 ps before the DN sink's change, doc/runs/offset.md) |
| R3 | PFD zero and TDC zero differ: the difference is the reference spur | loop bench prints delta_ps beside spur_dbc | bench `loop` at every corner | tt: delta +0.61 ps, spur -63.9 dBc (doc/runs/loop-tt.md); ss, ff: see the README's table (`inudriftlock:spec:ref_spur` while open) |
| R4 | Band search counted with the proportional path live | idl_pfd's pen holds the PFD in reset; idl_seq holds pen low through the search | logic bench cases (nearest band chosen; ring short by < bp*fv flagged) | closed in the logic bench (RTL around the loop model): 8 bands within reach, the nearest chosen; a ring 1.5% short sets cal_fail (doc/runs/logic.md) |
| R5 | Lock detector saw neither slips nor a stopped divider | idl_lockdet (ref-clocked window count) | logic bench cases of a slipping loop and a stopped div | closed in the logic bench: each flagged (lol) 257 cycles after it starts (doc/runs/logic.md) |
| R6 | Hop offsets too coarse and stale with temperature | idl_band_search windows >= 6,000 cycles; offsets as a share of ring current, rescaled at each hop; a drift-rate path in idl_integral | model's ramp with per-temperature fits; logic bench case with an offset 5% off | logic bench: hops with a share 5% off stay within 33.3 to 34.0 ps (tau 38.3 ps) and locked at 2 to 4 ppm a cycle of drift (doc/runs/logic.md); the ramp is open (`ramp`) |
| R7 | vr-to-VDD gap moves more than planned; buffer switched against VDD | idl_buf: AC-coupled first stage, self-biased by a feedback resistor | bench `tune` prints VDD - vr, the sources' margin and clk_out's duty | closed: duty 50.6 to 52.1% at the point nearest 5 GHz at every corner and both temperature ends, VDD - vr at 6 GHz >= 0.203 V (ss) (doc/runs/tune-tt.md, tune-ss.md, tune-ff.md) |
| R8 | Pump sized as for an ideal current-controlled oscillator | loop and model benches size Ip by kp from the measured Kc at their corner | bench `loop` prints bp and Kc; bench `model` prints bp and zeta per channel | closed: the model bench prints bp, zeta, bandwidth and peaking for N = 16 to 24 at 0 and 105 C (doc/runs/model.md) |
| R9 | CI time: the loop bench's serial chain passed 30 minutes | each bench fits only what it uses; the transistor run starts from the fitted band and code; two-run form | every bench prints its own CPU seconds (cpu_seconds); .ci/run prints their sum | printed; CI's whole time in doc/runs/ci.md; the budget is L7's |
| C1 | TDC can steer the wrong way during acquisition when div falls before ref rises (mask needs both clocks high) | idl_tdc_gate timed from the rising edges alone (built so from the first cut) | bench `tdc` swept over a whole reference cycle | closed: bench `tdc`'s case C1 (e held at -1.9, -1.0, -0.3, +0.3, +1.0, +1.9 ns, div from a source with the real divider's high time): every cycle's charge has e's sign or vint sits at that rail, at tt, ss and ff (c1_ok = 1; hand runs with the bench's functions and the bench through sign-off at tt, doc/runs/tdc.md); not run with the real divider's div |
| C2 | TDC's muxes switch at mid-cycle where ref falls (55% ref duty makes a false pulse) | the new bit reaches the mux selects through a latch open only while ref, div and the delay's output are all low (idl_tdc, built so from the first cut) | bench `tdc` at 40% and 60% ref duty | closed: bench `tdc`'s case C2: at 40% and 60% ref duty the transfer is the 50% one within 0.57 ps of zero and 1.9% of gain at tt, ss and ff (div from a source, doc/runs/tdc.md) |
| C3 | Ramp rows can pass without a single band hop | the ramp bench (not built yet) must also run from start codes near both ends of the code and fail if a hop up or down is missing | bench `ramp` | held for the plan; not built yet: `ramp-hops` in signoff/pending |
| L1 | The settling run's operating point is not the transistor loop's | the behavioural ring's i0 fitted from the transistor idl_pll's own open-loop run (up to three runs); div with the real high time (8.0 input cycles) through ref's drivers | bench `loop` prints beh_trans_codes and stops above 3 | closed at every corner: +0.78 / +0.35 / -0.88 codes at tt / ss / ff (CI run of fb5df79, doc/runs/ci.md) |
| L2 | vbp carries DC behind a 100 kohm filter | idl_bias: I0 has its own mirror leg and gate filter; vbp is a diode node with its capacitor across it and no series resistor | bench `tune` prints vbp_shift_codes (I0 and DAC against the bias alone, pump at each kp, TDC pump) | closed: at most 0.23 codes at every corner, 0 and 105 C (doc/runs/bias-vbp.md, tune-*.md) |
| L3 | A pinned code passes as locked | `locked` also needs the tail's codes inside [16, 1007] and the bit density within 1/2 +- 1/16; no clamp of a code anywhere in the bench (a code outside the DAC stops it) | bench `loop` | closed in the bench (model/idl_model.py) |
| L4 | Static error read from a tail that has not settled | the settling run goes on in blocks of 16 cycles up to 96 until the tail's drift is <= 1 ps with the density in range; else static_error_ps is not printed | bench `loop` | closed in the bench; settled at every corner in the CI run of fb5df79 (drift -0.62 / +0.68 / -0.39 ps in 32 / 48 / 32 cycles) |
| L5 | The pump's fit drops its charge at e = 0 | Q0 measured with I0 on the node; the preset refined by a held-code run with pen high | bench `loop` prints q0_codes and held_shift_codes | closed: with the decks' start mended (DAC, vr and the TDC's latches set in the operating point) the held-code run's cycles agree within 0.2 codes and the settling runs settle at their start code (CI run of fb5df79; doc/notes/loop-dac-start.md) |
| L6 | The TDC does not act in the loop as on its bench | idl_tdc_cp: UP 5 fins; the DN sink (4 fins, l=40n) takes its gate from vcm, so the idle currents are equal by Kirchhoff's law at vcm; 10 Mohm from vint to vcm; no vcm divider | bench `tdc` with the loop's bias, drivers and the real divider; vcm and vint at each corner | closed for the zero and gain (R1's row); idl_tdc_cp's DN sink now takes its gate from vcm, so the idle currents are equal by construction and vcm sits at 0.347 / 0.352 / 0.336 V in the loop deck (CI run of fb5df79); delta +1.68 / -0.55 / +1.09 ps; the offset under mismatch 5.19 / 8.19 / 3.97 ps (R2's row); the model and loop benches now fit the TDC at their corner (the transistor TDC with the loop's bias, drivers and loads, div from a source with the real divider's high time) and take its gain and zero: gain within 1.1 to 10.2% of 1/(2 tau), zero within 1.01 ps of the PFD's at tt, ss, ff and both temperature ends (model bench by hand, doc/runs/model.md) |
| L7 | Simulation cost | trap with chgtol 1e-17 in the settling run; the decks started at the running point so that the settling run settles in one or two blocks; tuning sweeps from predicted periods; the offset bench's windows and step; CPU seconds printed by every bench and summed by .ci/run | CI's sum of cpu_seconds <= 3 hours | open again: 14,894 s (4.14 h) summed over the 17 bench runs of the CI run of 0916835 (8,946 s at a50a664): the transistor run's 7 open cycles (the ring's start drift), the TDC's fits in the model and loop benches, and dearer runs on that machine (doc/notes/ci-cpu-budget-third-loop.md; signoff/pending, ci-cpu-budget) |
| L8 | Range margins at the corners | ring's fixed load 100 fF, band unit 11.5 fF, 200 fF on vr; DAC diode 13 fins; I0 at half the current density | bench `tune` at every corner, 0 and 105 C | closed: fmin <= 3.62 GHz, fmax >= 6.74 GHz, overlap >= 30.0%, source margin >= 18 mV (doc/runs/tune-*.md) |
| L9 | The divider ran at three of its nine ratios | the TSPC cell's clock PMOS moved next to its output (odd ratios counted one short) | `make channels`: every ratio at every corner, 0 and 105 C | closed: the divider 63 of 63 runs right; the loop's transistor deck (loop open) at every ratio, 27 of 27 runs right at tt, ss and ff (`make loop-ratios` at 6468719, 2026-12-21, doc/runs/channels.md), schematic |
| M1 | The bias's roots (1- and 2-fin devices) spread I0 and every current from vbp by a quarter | idl_bias: degenerated l=200n NMOS roots, I0's diode and source at l=60n, vbp's diode at l=160n, vbn from its own diode | bench `match` (rows match_i0, match_ip, 30 seeds); `make range-extremes` | closed: I0 3 sigma 5.5 / 4.1 / 6.4%, Ip 3.7 / 2.8 / 4.3% at tt / ss / ff (CI runs of 9450461, doc/runs/match.md); range at I0's 3-sigma extremes fmax 6.72 GHz (ss 0 C), fmin 3.52 GHz (ff 105 C) (doc/runs/match-bias.md) |
| M2 | The binary-weighted DAC is not monotonic under mismatch (DNL sigma 19 LSB at 511 to 512) | idl_dac: units 32 fins at l=1u, a long and wide reference chain | bench `match` (row match_dnl); `make dac-worst` (the loop's equations at the worst seed's steps) | closed: DNL 1.79 / 1.39 / 2.01 LSB at 3 sigma (CI runs of 9450461); at the worst seed the static error does not move and the dither's tone at fref/2 is -47.9 to -49.3 dBc (model, doc/runs/dac-worst.md) |
| M3 | The pump's UP and DN differ by a fifth of Ip under mismatch | idl_pump: a full-size replica, long degenerated sources and sinks, a larger amplifier | bench `match` (row match_updn); bench `offset` (the PFD and pump's zero, Delta) | closed at the row: UP less DN 2.7 / 2.1 / 3.1% of Ip (CI runs of 9450461); open: Delta's 3 sigma 12.6 / 16.7 / 11.3 ps against the plan's 6 ps (`pfd-delta`) and the larger Q0 (`pump-q0-matching`) |
| M4 | The comparator's offset is missing from the static-error goal | idl_strongarm: pair 8 fins at l=40n; bench `offset` closes the TDC's loop through its own comparator | bench `offset` (row offset_3sigma, goal static_phase_error_ps) | closed: offset 4.73 / 7.32 / 3.22 ps, goal 6.22 / 7.95 / 3.52 ps at tt / ss / ff (CI runs of 9450461, doc/runs/offset.md) |
| M5 to M8 | The share table's reset, tests of the project's measurements, the corners' crossings, plots and comments | the next issue | | open; M8's three comments are mended (idl_ring's Cvr, idl_bias's Npd density, idl_strongarm's precharge time) |
