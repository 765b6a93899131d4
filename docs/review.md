# InuDriftLock: review table

Each finding of "InuDriftLock: design review of the plan" (R1 to R9) and each case of the second
review of the plan (C1 to C3, cases found by reading the plan and the specification, nothing
simulated then), with the test or run that shows it closed, or the open item (signoff/pending)
that says it is not yet. "Closed" stands only where the named run was made and its figure is in
docs/runs/.

| id | finding, in short | where it is handled | test or run | state |
|---|---|---|---|---|
| R1 | TDC gating followed the clocks' high times (mask = earlier clock): bang-bang, 30 to 50 ps static error | idl_tdc_gate: edge-triggered pulses up = c1a.!c2a, dn = c2a.!c1a, reset about 100 ps after the later rising edge | bench `tdc` (bench/tdc.py): density against edge difference, div from the real divider at N = 16 and 24 | with div from a pulse (300 ps high), tt: gain 0.01095/ps (-12% of 1/(2 tau)), zero +1.53 ps, both met (docs/runs/tdc.md); with the real divider: see docs/runs/tdc.md (open until recorded there: `tdc-real-divider`) |
| R2 | TDC integrator's UP/DN mismatch multiplied the whole overlap | idl_tdc_cp driven by the non-overlap pulses only | bench `offset` (30 seeds) | open: `inudriftlock:spec:offset_3sigma` (bench not built yet); systematic part in the loop run's static_error_ps |
| R3 | PFD zero and TDC zero differ: the difference is the reference spur | loop bench prints delta_ps beside spur_dbc | bench `loop` at every corner | tt: see README's table; ss and ff: open (corners, next issue) |
| R4 | Band search counted with the proportional path live | idl_pfd's pen holds the PFD in reset | logic bench cases (nearest band chosen; ring short by < bp*fv flagged) | open: `logic-bench` (the logic bench is not built yet); pen is in idl_pfd |
| R5 | Lock detector saw neither slips nor a stopped divider | idl_lockdet (ref-clocked window count) | logic bench cases of a slipping loop and a stopped div | open: `logic-bench` (idl_lockdet not built yet) |
| R6 | Hop offsets too coarse and stale with temperature | idl_band_search windows >= 6,000 cycles; offsets as a share of ring current | model's ramp with per-temperature fits; logic bench case with an offset 5% off | open: `ramp`, `logic-bench` |
| R7 | vr-to-VDD gap moves more than planned; buffer switched against VDD | idl_buf: AC-coupled first stage, self-biased by a feedback resistor | bench `tune` prints VDD - vr, the sources' margin and clk_out's duty | tt: docs/runs/tune-tt.md; other corners: open (corners, next issue) |
| R8 | Pump sized as for an ideal current-controlled oscillator | loop bench sizes Ip by kp from the measured Kc at its corner | bench `loop` prints bp and Kc; bench `model` prints bp and zeta per channel | loop: done at tt; `model` bench open |
| R9 | CI time: the loop bench's serial chain passed 30 minutes | each bench fits only what it uses; the transistor run starts from the fitted band and code; two-run form | every bench prints its own run time | loop and tune print their seconds; CI's whole time recorded in docs/runs/ci.md |
| C1 | TDC can steer the wrong way during acquisition when div falls before ref rises (mask needs both clocks high) | idl_tdc_gate timed from the rising edges alone (built so from the first cut) | bench `tdc` swept over a whole reference cycle | held for the plan; handled in the design: with div from a pulse, e = -333 ps (div high 300 ps, low before ref rises) and -1500 ps give density 0, the right sign (docs/runs/tdc.md); +1500 ps not run |
| C2 | TDC's muxes switch at mid-cycle where ref falls (55% ref duty makes a false pulse) | the new bit reaches the mux selects through a latch open only while ref, div and the delay's output are all low (idl_tdc, built so from the first cut) | bench `tdc` at 40% and 60% ref duty | held for the plan; handled in the design: with div from a pulse, density 0.500 at e = 0 at 40% and at 60% ref duty, as at 50% (docs/runs/tdc.md); duty at e != 0 not run |
| C3 | Ramp rows can pass without a single band hop | the ramp bench (not built yet) must also run from start codes near both ends of the code and fail if a hop up or down is missing | bench `ramp` | held for the plan; not built yet: `ramp-hops` in signoff/pending |
