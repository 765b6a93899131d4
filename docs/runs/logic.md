# Run record: the logic (rtl/), its benches, builds and synthesis

Every figure here comes from the RTL (idl_ctrl, Verilated or in Icarus) closed around the loop
model of `tb/idl_ctrl_bench.cpp` (the equations of "InuDriftLock: architecture and budgets",
section Loop, with figures like the transistors': the tuning and loop benches' fits at tt). None
is from the schematic; no ngspice process ran for this record.

## Bench `logic` (sign-off run), commit 77cd7bb, 2026-12-20 23:27 UTC

    signoff sim signoff/inudriftlock.toml logic --corner tt --out build/logic-logic

(from an empty `build/logic`, so the figure includes the Verilator build.) Output, as printed:

    case cold_n16               pass (band 16, nearest 16, start code 438, locked after 157392 cycles, code 437, max |e| 0.3 ps)
    case cold_n20               pass (band 9, nearest 9, start code 384, locked after 157392 cycles, code 382, max |e| 0.4 ps)
    case cold_n24               pass (band 4, nearest 4, start code 417, locked after 157392 cycles, code 416, max |e| 0.4 ps)
    case band_inside_bp         pass (N 22, 8 bands within bp*fv (768 MHz) of N*fref, band 9 chosen, nearest 9)
    case short_ring             pass (N 24, ring's top 1.5% short, cal_fail set after 78138 cycles)
    case slip                   pass (ring 20% fast at cycle 158430, lol after 257 cycles, 279 div edges in them)
    case div_stopped            pass (div stopped at cycle 158430, lol after 257 cycles)
    case hop_to_slower_2ppm     pass (band 9 to 10, share calibrated 0.53% off, used 0.53% off (a 0.9 MHz step), rewritten 0.09% off, max |e| 5.74 ps)
    case hop_to_slower_3ppm     pass (band 9 to 10, share calibrated 0.53% off, used 0.53% off (a 0.9 MHz step), rewritten 0.06% off, max |e| 6.45 ps)
    case hop_to_slower_4ppm     pass (band 9 to 10, share calibrated 0.53% off, used 0.53% off (a 0.9 MHz step), rewritten 0.03% off, max |e| 7.22 ps)
    case hop_to_faster_2ppm     pass (band 9 to 8, share calibrated -0.36% off, used -0.36% off (a 0.6 MHz step), rewritten 0.02% off, max |e| 2.49 ps)
    case hop_to_faster_3ppm     pass (band 9 to 8, share calibrated -0.36% off, used -0.36% off (a 0.6 MHz step), rewritten 0.05% off, max |e| 3.55 ps)
    case hop_to_faster_4ppm     pass (band 9 to 8, share calibrated -0.36% off, used -0.36% off (a 0.6 MHz step), rewritten 0.05% off, max |e| 4.68 ps)
    case hop5_to_slower_2ppm    pass (band 9 to 10, share calibrated 0.53% off, used 5.02% off (a 8.6 MHz step), rewritten 0.19% off, max |e| 35.50 ps)
    case hop5_to_slower_3ppm    FAIL (band 9 to 10, share calibrated 0.53% off, used 5.02% off (a 8.6 MHz step), rewritten 0.16% off, max |e| 35.84 ps); miss: lock cleared 249 cycles after the hop
    case hop5_to_slower_4ppm    FAIL (band 9 to 10, share calibrated 0.53% off, used 5.02% off (a 8.6 MHz step), rewritten 0.12% off, max |e| 36.48 ps); miss: lock cleared 47 cycles after the hop
    case hop5_to_faster_2ppm    pass (band 9 to 8, share calibrated -0.36% off, used -5.01% off (a 7.9 MHz step), rewritten 0.02% off, max |e| 29.89 ps)
    case hop5_to_faster_3ppm    pass (band 9 to 8, share calibrated -0.36% off, used -5.01% off (a 7.9 MHz step), rewritten 0.02% off, max |e| 29.70 ps)
    case hop5_to_faster_4ppm    pass (band 9 to 8, share calibrated -0.36% off, used -5.01% off (a 7.9 MHz step), rewritten 0.05% off, max |e| 28.78 ps)
    case pinned_code            pass (code held 8 short at 374: lock cleared after 250 cycles, e 17.2 ps while pinned, relocked yes)
    case bad_writes             pass (4 bad writes while locked, 1 while stopped; relocked at N 22 after 157392 cycles)
    case stop_in_search         pass (stopped 50,000 cycles into the search at N 20; at N 24 band 4, nearest 4, locked after 157392 cycles)
    logic bench: end of cases reached
    failures = 2
    calfail_flagged = 1
    cpu_seconds = 24.9

Rows: logic_bench missed (2 failures: the cases hop5_to_slower_3ppm and hop5_to_slower_4ppm,
docs/notes/rtl-hop-stale-share.md); logic_calfail met (1). Of the 24.9 CPU seconds about 20 are
the Verilator build (C++ at -O2, two jobs); the run itself took 4.3 s of CPU (22 cases, each from
reset through a calibration of about 157,000 reference cycles). With the build up to date the
bench costs about 4.5 s.

What the cases check, and with what (the model's constants are in the bench's header):
- cold_nN: from reset, N written, run: calibration (19 counts of 8,192 cycles), acquisition,
  lock; the band chosen is the one whose mid-code frequency is nearest N*fref (computed from the
  model); p = N - 16; then 16 windows held: lock kept, no lol, |e| < tau (38.3 ps), the code
  inside [16, 1007] (design review L3: no lock on a pinned code).
- band_inside_bp (design review R4): N*fref placed a third of a band step from band 9's mid code,
  8 bands within bp*fv of it; the search runs with pen low and chose the nearest.
- short_ring (R4): the ring's top (band 0, code 1023) 1.5% under N*fref at N = 24, less than
  bp*fv (12%); cal_fail rose and stayed, pen never rose, no lock. Gives calfail_flagged.
- slip, div_stopped (R5): in lock, the ring stepped 20% fast (past the proportional path's reach),
  or div stopped; lol within two windows (512 cycles) and lock cleared.
- hop_* (R6): the ring drifts 2, 3 or 4 ppm of f a reference cycle until the code reaches either
  end's 5% and the band hops; with the share the band search calibrated (hop_*) the excursion
  must stay within the architecture's hop budget (20 ps); with the share written 5% off the
  ring's true share (hop5_*) it must stay inside tau; both: lock kept and the share rewritten
  from the settled code within 1.5% of the true share.
- pinned_code (design review L3): in lock, band and code held by the override registers with the
  code 8 short: the loop counts right on its proportional path alone at e = 17.2 ps (density
  about 0.7); lock must clear within two windows (it did after 250 cycles), with no lol, and come
  back once the overrides are released.
- stop_in_search: a stop 50,000 cycles into a search at N = 20, N 24 written, a start: the old
  search is dropped and the loop locks at N 24 in its nearest band (docs/notes/rtl-search-abort.md).
- bad_writes: N 15, N 25, Ki 0 and N 22 written while locked: each flagged (STATUS bit 3), the
  register unchanged, lock kept, state LOCK; then a stop, N 15 while stopped (flagged, nothing
  started for 2,048 cycles, N still 20), N 22 and a start: locked at N 22 with Ki unchanged.

Plot: `make logic-plot` draws build/logic/logic_hop.png (the four hop cases at 3 ppm: e and the
code for 400 cycles after the hop; the RTL around the model), not committed here.

## Studies with the same bench (by hand, commit 6b1282f, 2026-12-20)

`IDL_NOGEAR=1 build/logic/Vidl_ctrl` (the gear after a hop off, CTRL bit 2 = 0): failures 6,
all in hop5_*: max |e| 38.33, 39.26, 39.65 ps to the slower band at 2, 3, 4 ppm (past tau, lock
cleared in each) and 34.26, 33.66, 32.40 ps to the faster band. With the gear (the default):
35.50, 35.84, 36.48 ps and 29.89, 29.70, 28.78 ps, two cases with lock cleared.

`IDL_PPM=5` and `IDL_PPM=6` (every hop case at one drift rate): failures 4 of 4 at each; lock was
low when the hop came in seven of the eight cases (29 cycles after it in the eighth), by the
density window alone (docs/notes/rtl-ramp-density.md); no lol, no new search; max |e| 8.35 and
5.85 ps (calibrated share, 5 ppm), 9.22 and 6.92 ps (6 ppm), 26.7 to 38.7 ps (5% off).
`IDL_PPM=30`: 32.10 and 37.01 ps with the calibrated share, lock low; `IDL_PPM=56` (about the
stretch ramp's rate): 364.81 and 1,425.63 ps, the loop slipping.

Before C0 was written with the model's I0/Ilsb (commit d65c563 and earlier) the hop figures
differed: docs/notes/rtl-bench-c0-units.md.

## Bench `reset`, commit 77cd7bb, 2026-12-20 23:27 UTC

    signoff sim signoff/inudriftlock.toml reset --corner tt --out build/logic-reset

    reset test: end reached
    unknown_bits = 0
    cpu_seconds = 0.7

Row reset_unknowns met (0). Its check was shown to catch an unknown: a copy of idl_regs without
kp's reset value (in a work folder, by hand) gave `unknown_bits = 4` (kp's two bits and two
bits of reg_rdata while the bus read KP).

## The integral filter's own bench and the two d_cosim libraries (by hand, 2026-12-20)

- `tb/idl_integral_tb.sv` with the extended idl_integral (hop and gear tied off): Icarus 13.0
  `4815 passed, 0 failed`; Verilator 5.046 (`--binary --timing`) `4815 passed, 0 failed`, the same
  count as before the extension.
- `make cosim` (vlnggen with -Wall, now with rtl/idl_udiv.sv): built
  build/cosim/idl_integral_cosim.so with no warning. Its ports and behaviour are unchanged
  (hop_en and gear_en tied low); the smoke bench (bench/cosim_smoke.sp) and the loop bench were not
  run with it here (no ngspice process was allowed for this work).
- `make cosim-ctrl`: built build/cosim_ctrl/idl_ctrl_cosim.so (idl_ctrl behind
  rtl/idl_ctrl_cosim.sv, one 29-bit input and one 41-bit output vector) with no warning; it was
  not run in ngspice.

## Synthesis check, commit e969e25, 2026-12-20 23:23 UTC

    yosys -p "read_slang --top idl_ctrl rtl/*.sv; synth -top idl_ctrl; select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr; stat"
    (make logic-synth)

`Build succeeded: 0 errors, 0 warnings` from the slang front end, no latch (the select assertion
passed), 21,519 generic cells with 2,003 flops (1,024 of them the share table). Without `--top`
the command in the form `read_slang rtl/*.sv; synth -top idl_ctrl` stops with
`ERROR: Module 'idl_ctrl' not found!` (docs/notes/rtl-yosys-slang-top.md). Yosys's ABC step
prints `Warning: The network is combinational`, its own remark on a sub-network, not a design
warning.
