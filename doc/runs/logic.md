# Run record: the logic (rtl/), its benches, builds and synthesis

Every figure here comes from the RTL (idl_ctrl, Verilated or in Icarus) closed around the loop
model of `tb/idl_ctrl_bench.cpp` (the equations of "InuDriftLock: architecture and budgets",
section Loop, with figures like the transistors': the tuning and loop benches' fits at tt). None
is from the schematic; no ngspice process ran for this record.

## The drift-rate path's run rule (386a713, 2026-12-23)

The first cold starts with the whole logic in ngspice (doc/runs/start.md) showed the drift-rate
path learning the acquisition's slew (doc/notes/rtl-rate-acquisition.md). A block with a run of 64
equal TDC bits is no longer used (rtl/idl_integral.sv, 7 flops). The logic bench on that RTL (by
hand, `python3 bench/logic.py`): 0 failures, calibration failure flagged; the 4 ppm hop cases'
largest |e| 1.59 and 1.61 ps, the 5%-off hop cases 32.52 to 34.39 ps (tau 38.3 ps). The same
bench on the RTL before the change was not run that day, so no case is compared.

## The logic sized for its job (review of the third loop, N1 to N4)

The logic was rewritten around one shared sequential multiplier and divider, a share table with
one write and one read port, and toggle handshakes at every crossing (doc/interfaces.md). The
bench's 27 earlier cases run as they were, but for share_reset_timeout, whose path into the
time-out no longer exists once lock has been held (N3): its scenario is kept as
share_reset_lol_acq with N3's expectation, and the time-out is reached by a loop that never locks
after a new start (doc/notes/rtl-timeout-after-lock.md). Five cases are new:
- band_edge_slow and band_edge_fast: locked about four bands from an end (N = 24 in band 4, N = 16
  in band 27), the ring drifting 4 ppm of f a cycle towards that end until the code pins there;
  they fail on a hop the wrong way, on no out-of-range flag by the first wrong count, on no lol
  within two windows of the first slip, on no cal_fail after the new search, and on a share lost.
- band_end_again: as band_edge_slow, then the ring put back so that band 0 brackets N*fref at code
  1000; the new search chooses band 0 and must end in CALFAIL (N3's last rule), while a fresh
  start on the same ring locks in band 0 (the control).
- rewrite_hop_back: boundary 9's rewrite lands next to a hop back across it (one wider band step
  in this case's ring, the rate path off, the hop back aimed from 32 cycles before to 32 after
  the rewrite); it fails on lock lost, lol, |e| at or above tau, a rewrite not landing, or any
  other share changed. Zero-delay simulation cannot show a value caught in transition, so the
  case guards the sequence (the hop back waits for the second word), not the hazard itself.
- share_override (changed): no hop while held, and lock again within two windows of the release
  (the partial window allowed), in the band held.

### Runs

    signoff sim signoff/inudriftlock.toml logic --out build/sim_logic   (commit 7984211, 2026-12-22 15:44 UTC)
    signoff sim signoff/inudriftlock.toml reset --out build/sim_reset   (same commit)

Rows logic_bench met (0 failures in 32 cases), logic_calfail met (1), reset_unknowns met (0);
5.8 s and 0.5 s of CPU. The lines of the new and changed cases:

    case share_reset_lol_acq    pass (hop at boundary 9, its pair 3031/3206 to 3043/3191; boundary 0 2794/2918 after lock, 2794/2918 after the loss of lock in ACQ; after a new start the rewrite of boundary 10 reached the table)
    case share_reset_timeout    pass (hop at boundary 9, its pair 3031/3206 to 3043/3191; boundary 0 2794/2918 after lock, 2794/2918 after the acquisition time-out; after a new start the rewrite of boundary 10 reached the table)
    case share_override         pass (band 9 and code 374 held for 32 windows, band 9 at the release; table unchanged; lol 0, lock again 633 cycles after the release, in band 9)
    case band_edge_slow         pass (N 24, band 4 code 512 at lock, 4 ppm a cycle; hops 4>3@8060 3>2@16662 2>1@25357 1>0@33291; code pinned at 1023 in band 0 at cycle 43247; out of range 43254; first slip 57601; first wrong count 57728; lol 57729; search 57728; cal_fail 131756; shares changed: boundary 0 2794/2918 to 3950/4203 (true 3947/4200), boundary 1 2794/2918 to 3284/3457 (true 3281/3454), boundary 2 3449/3672 to 3463/3656 (true 3461/3654), boundary 3 3283/3486 to 3305/3480 (true 3301/3476))
    case band_edge_fast         pass (N 16, band 27 code 512 at lock, 4 ppm a cycle; hops 27>28@8767 28>29@14636 29>30@20907 30>31@26902; code pinned at 0 in band 31 at cycle 33059; out of range 33066; first slip 57184; first wrong count 57472; lol 57473; search 57472; cal_fail 123275; shares changed: boundary 27 2047/2153 to 2067/2134 (true 2067/2135), boundary 28 2144/2244 to 2157/2230 (true 2156/2229), boundary 29 2794/2918 to 2016/2080 (true 2016/2080), boundary 30 2794/2918 to 1672/1716 (true 1671/1715))
    case band_end_again         pass (N 24, band 4 at lock, 4 ppm a cycle; code pinned at 1023 in band 0 at cycle 43247; lol 57857; search 57856, the ring then stepped to N*fref at band 0's code 1000; band 0 chosen, start code 921; cal_fail 181556, state 4; the control: band 0 chosen, locked after 140847 cycles at code 1000)
    case rewrite_hop_back       pass (band 9 to 10, boundary 9's pair rewritten in the table from 1583 to 1621 cycles after the hop; by the drift after the turn, the hop back's cycle after the hop, its distance from the nearest change of boundary 9 and max |e| around it: 2.000 ppm: 2359, +738, 2.5 ps; 2.500 ppm: 1893, +272, 3.0 ps; 2.987 ppm: 1621, +0, 4.5 ps; 2.942 ppm: 1621, +0, 4.5 ps; 2.927 ppm: 1623, +2, 4.9 ps; 2.912 ppm: 1631, +10, 4.9 ps; 2.869 ppm: 1655, +34, 4.8 ps)

## The share table across a reset of the loop (design review of the second loop, M5)

Four cases were added to the bench. Each starts from reset and locks at N = 20 in band 9, and
each reads the whole share table (Q_DN and Q_UP of the 32 boundaries) back over the bus.
- share_reset_stop, share_reset_lol, share_reset_timeout: the ring drifts 3 ppm of f a cycle
  until the band hops to 10 and boundary 9's pair is rewritten; then the loop is reset by a stop
  (run written 0), by a loss of lock (div stopped), or by an acquisition time-out (band and code
  held by the overrides with the code 8 short until lock clears, then released with the ring 20%
  fast, so that 64 windows count wrong in ACQ). The table is read after lock, after the rewrite
  and 64 cycles after the reset; only boundary 9 may differ from the first read, and the reset
  may change nothing. The loop is then started again (ring back, drift stopped), locks, and a
  second hop's rewrite must reach the table.
- share_override: in lock, band and code held by the overrides for 32 windows with the code 8
  short; the table read at the release must equal the one read at lock, and the loop must lock
  again.

### Runs

    signoff sim signoff/inudriftlock.toml logic --out build/l     (commit f5ecaed, 2026-12-22 00:39 UTC)

The binary was built just before by hand with the Makefile's Verilator command at `-j 1`, so the
figure has no build in it. The 23 other cases printed exactly the lines of the CI run of commit
a2e9a14. The new lines:

    case share_reset_stop       pass (hop at boundary 9, its pair 3026/3206 to 3043/3191; boundary 0 2794/2918 after lock, 2794/2918 after the stop; after a new start the rewrite of boundary 10 reached the table)
    case share_reset_lol        pass (hop at boundary 9, its pair 3026/3206 to 3043/3191; boundary 0 2794/2918 after lock, 2794/2918 after the loss of lock; after a new start the rewrite of boundary 10 reached the table)
    case share_reset_timeout    pass (hop at boundary 9, its pair 3026/3206 to 3043/3191; boundary 0 2794/2918 after lock, 2794/2918 after the acquisition time-out; after a new start the rewrite of boundary 10 reached the table)
    case share_override         pass (band 9 and code 374 held for 32 windows, band 5 at the release; table unchanged; lol 0, lock again after 173510 cycles)
    logic bench: end of cases reached
    failures = 0
    calfail_flagged = 1
    cpu_seconds = 5.8

Before the fixes, the bench of commit f5ecaed was built by hand against the RTL of commit a98dab4
(Verilator into /tmp, 2026-12-22 00:36 UTC) and gave `failures = 4`:

    case share_reset_stop       FAIL (...; boundary 0 2794/2918 after lock, 0/0 after the stop; ...); miss: after the stop: boundary 0 2794/2918 to 0/0
    case share_reset_lol        FAIL (...; boundary 0 2794/2918 after lock, 0/0 after the loss of lock; ...); miss: after the loss of lock: boundary 0 2794/2918 to 0/0
    case share_reset_timeout    FAIL (...; boundary 0 2794/2918 after lock, 0/0 after the acquisition time-out; ...); miss: after the acquisition time-out: boundary 0 2794/2918 to 0/0
    case share_override         FAIL (band 9 and code 374 held for 32 windows, band 5 at the release; table changed; ...); miss: changed while the overrides were held: boundary 6 2794/2918 to 2423/2516, boundary 7 3222/3416 to 2852/2981, boundary 8 2932/3102 to 2559/2663

The pairs read back (Q_DN/Q_UP, 2^-16 units):

| read | RTL of a98dab4 | commit 670b8fc (rw_en masked) | commit f5ecaed (and meas_held) |
|---|---|---|---|
| boundary 9 after lock, then after the rewrite | 3026/3206, 3043/3191 | the same | the same |
| boundary 0 after a stop | 0/0 | 2794/2918 | 2794/2918 |
| boundary 0 after a loss of lock | 0/0 | 2794/2918 | 2794/2918 |
| boundary 0 after an acquisition time-out | 0/0 | 2794/2918 | 2794/2918 |
| boundaries 6, 7, 8 after 32 windows of overrides | 2423/2516, 2852/2981, 2559/2663 | the same | 2794/2918, 3222/3416, 2932/3102 (unchanged) |
| failures | 4 | 1 (share_override) | 0 |

The first three cases match design review M5's figures. The fixes are in
doc/notes/rtl-share-reset.md (rw_en taken only while loop_on_q is high) and
doc/notes/rtl-override-rewrite.md (no rewrite from a measurement during which an override was
held). share_override also shows what is left: the filter still hops behind the overrides (band
9 to 5), so the loop relocks only after the acquisition time-out and a new search.

The same commit, by hand:
- `signoff sim signoff/inudriftlock.toml reset --out build/r`: `unknown_bits = 0`,
  `cpu_seconds = 0.9`.
- `make logic-synth`: no latch, no error; 24,587 generic cells with 2,101 flops. The same command
  gave 24,699 cells and 2,100 flops at commit 670b8fc, and 24,530 cells and 2,100 flops on the
  RTL of a98dab4. The mask is one gate and meas_held one flop; we did not trace the rest of the
  cell counts' spread.
- `make cosim cosim-ctrl`: both d_cosim libraries built, no warning from vlnggen's `-Wall`; they
  were not run in ngspice. idl_integral's ports are unchanged.
- tb/idl_integral_tb.sv in Icarus: `4815 passed, 0 failed`.

CPU: the bench's binary took 5.8 to 7.1 s (user) at commit f5ecaed against 4.7 to 5.3 s at
commit a98dab4, three runs each side by side while the other work loaded the machine, so the
four cases add about 1 to 2 s to a CI run (the bench has no corners).

## Bench `logic` (sign-off run), commit 10846aa, 2026-12-20 23:46 UTC

    signoff sim signoff/inudriftlock.toml logic --corner tt --out build/logic2-logic

(from an empty `build/logic`, so the figure includes the Verilator build.) Output, as printed:

    logic bench: idl_ctrl (Verilator) around the loop model, fixed seeds
    case cold_n16               pass (band 16, nearest 16, start code 438, locked after 157392 cycles, code 437, max |e| 0.3 ps)
    case cold_n20               pass (band 9, nearest 9, start code 384, locked after 157392 cycles, code 382, max |e| 0.5 ps)
    case cold_n24               pass (band 4, nearest 4, start code 417, locked after 157392 cycles, code 416, max |e| 0.4 ps)
    case band_inside_bp         pass (N 22, 8 bands within bp*fv (768 MHz) of N*fref, band 9 chosen, nearest 9)
    case short_ring             pass (N 24, ring's top 1.5% short, cal_fail set after 78138 cycles)
    case slip                   pass (ring 20% fast at cycle 158430, lol after 257 cycles, 279 div edges in them)
    case div_stopped            pass (div stopped at cycle 158430, lol after 257 cycles)
    case hop_to_slower_2ppm     pass (band 9 to 10, share calibrated 0.53% off, used 0.53% off (a 0.9 MHz step), rewritten 0.09% off, max |e| 3.83 ps)
    case hop_to_slower_3ppm     pass (band 9 to 10, share calibrated 0.53% off, used 0.53% off (a 0.9 MHz step), rewritten 0.06% off, max |e| 4.08 ps)
    case hop_to_slower_4ppm     pass (band 9 to 10, share calibrated 0.53% off, used 0.53% off (a 0.9 MHz step), rewritten 0.06% off, max |e| 4.30 ps)
    case hop_to_faster_2ppm     pass (band 9 to 8, share calibrated -0.36% off, used -0.36% off (a 0.6 MHz step), rewritten 0.08% off, max |e| 1.83 ps)
    case hop_to_faster_3ppm     pass (band 9 to 8, share calibrated -0.36% off, used -0.36% off (a 0.6 MHz step), rewritten 0.08% off, max |e| 1.88 ps)
    case hop_to_faster_4ppm     pass (band 9 to 8, share calibrated -0.36% off, used -0.36% off (a 0.6 MHz step), rewritten 0.15% off, max |e| 1.54 ps)
    case hop5_to_slower_2ppm    pass (band 9 to 10, share calibrated 0.53% off, used 5.02% off (a 8.6 MHz step), rewritten 0.12% off, max |e| 33.34 ps)
    case hop5_to_slower_3ppm    pass (band 9 to 10, share calibrated 0.53% off, used 5.02% off (a 8.6 MHz step), rewritten 0.09% off, max |e| 33.71 ps)
    case hop5_to_slower_4ppm    pass (band 9 to 10, share calibrated 0.53% off, used 5.02% off (a 8.6 MHz step), rewritten -0.00% off, max |e| 33.96 ps)
    case hop5_to_faster_2ppm    pass (band 9 to 8, share calibrated -0.36% off, used -5.01% off (a 7.9 MHz step), rewritten 0.12% off, max |e| 33.31 ps)
    case hop5_to_faster_3ppm    pass (band 9 to 8, share calibrated -0.36% off, used -5.01% off (a 7.9 MHz step), rewritten 0.12% off, max |e| 33.08 ps)
    case hop5_to_faster_4ppm    pass (band 9 to 8, share calibrated -0.36% off, used -5.01% off (a 7.9 MHz step), rewritten 0.08% off, max |e| 33.30 ps)
    case pinned_code            pass (code held 8 short at 374: lock cleared after 250 cycles, e 17.2 ps while pinned, relocked yes)
    case bad_writes             pass (4 bad writes while locked, 1 while stopped; relocked at N 22 after 157392 cycles)
    case stop_in_search         pass (stopped 50,000 cycles into the search at N 20; at N 24 band 4, nearest 4, locked after 157392 cycles)
    logic bench: end of cases reached
    failures = 0
    calfail_flagged = 1
    cpu_seconds = 29.0

Rows: logic_bench met (0 failures; the two misses of commit 77cd7bb, hop5_to_slower_3ppm and
hop5_to_slower_4ppm, are closed by the drift-rate path, below); logic_calfail met (1). Of the
29.0 CPU seconds about 24 are the Verilator build (C++ at -O2, two jobs); the bench's binary
alone took 4.96 s of CPU (user, /usr/bin/time, build up to date), 22 cases each from reset
through a calibration of about 157,000 reference cycles. The bench has no corners: one run in
the whole CI run.

What changed since commit 77cd7bb (rtl/idl_integral.sv, rtl/idl_ctrl.sv, rtl/idl_regs.sv):
- the drift-rate path (CTRL bit 3, rate_en, on after reset): doc/notes/rtl-hop-drift-density.md;
- r rescaled at a hop, and no rewrite when the drift changed in the rewrite's span:
  doc/notes/rtl-rewrite-drift-turn.md;
- CTRL's hop, gear and rate enables and "an override is set" cross into div through two flops
  (they were used on div directly);
- the bench writes CTRL = 0b1111 at bring-up (run, hop, gear, rate: the register's reset value with
  run set) through one helper; `IDL_NORATE=1` clears bit 3 for studies, as `IDL_NOGEAR=1` clears
  bit 2. No case, disturbance or criterion changed. `IDL_NORATE=1` gives exactly the figures of
  commit 77cd7bb (the same 22 lines, failures 2).

## Attempts on the 5%-off hop at fast drift

The misses: hop5_to_slower_3ppm and hop5_to_slower_4ppm, lock cleared 249 and 47 cycles after
the hop (commit 77cd7bb). Cause: in a window of 256 cycles the density 1/2 +- 1/16 allows 16
codes of integral motion at Ki = 1/2; the drift's tracking took about 14 of them at 4 ppm (114
ones a window) and the hop's residual (about 22 codes, 8.6 MHz, removed in 50 to 100 cycles) came
on top in the same window (doc/notes/rtl-hop-drift-density.md). The lock detector's criterion
(count 256 +- 1, density 1/2 +- 1/16, no saturated run of 64) and every case were left as they
are.

**Attempt 1: a stronger gear after the hop** (work copies of rtl/idl_integral.sv with the gear's
shift and length as defines, built by hand with Verilator into /tmp, 2026-12-20 23:31 to 23:36
UTC; not committed). Figures are the bench's, the RTL around the loop model:

| gear after a hop | failures | hop5 max |e| to slower (2/3/4 ppm) | to faster | calibrated hops, max |e| |
|---|---|---|---|---|
| 2*Ki, 256 edges (commit 77cd7bb) | 2 | 35.50 / 35.84 / 36.48 ps | 29.89 / 29.70 / 28.78 ps | 2.48 to 7.22 ps |
| 2*Ki, 511 edges | 2 (the same) | 35.50 / 35.84 / 36.48 ps | 29.89 / 29.70 / 28.78 ps | 2.48 to 7.22 ps |
| 4*Ki, 256 edges | 1 (hop5_to_slower_4ppm: lock cleared 47 cycles after the hop) | 31.69 / 32.23 / 33.39 ps | 25.04 / 24.69 / 24.25 ps | 2.48 to 7.65 ps |
| 4*Ki, 511 edges | 1 (the same) | 31.69 / 32.23 / 33.39 ps | 25.04 / 24.69 / 24.25 ps | 2.48 to 7.65 ps |
| 8*Ki, 256 edges | 0 | 29.54 / 30.57 / 31.70 ps | 20.38 / 20.31 / 19.58 ps | 3.81 to 9.17 ps |

With `IDL_PPM=5` and `IDL_PPM=6` both the 4*Ki and the 8*Ki gear (256 edges) gave 4 failures of
4 (lock low when the hop came, or 29 cycles after it in hop5_to_slower_5ppm). Result: not kept.
The 8*Ki gear only moves the miss to a faster drift, and for 256 cycles after every hop it runs
the loop at Ki = 4 (zeta about 0.4 from the loop's equations; about 0.3 at Ki = 8 with the KI
register at 1), with larger excursions on the calibrated hops.

**Attempt 2: a drift-rate path** (commits bf94b32 and 4c975b5; kept). The integral filter adds a
rate r on every div edge, c[n+1] = c[n] + Ki*(2b - 1) + r, learnt in blocks of 512 div edges
(r += half of what the Ki path carried in the block), rescaled at a hop by the share, held at 0
while an override is set; so in a steady drift the density is near 1/2 and a hop's correction has
the window's whole margin. Bench at commit 10846aa (the sign-off run above): 0 failures.

| | commit 77cd7bb (gear 2*Ki) | commit 10846aa (rate path and gear 2*Ki) |
|---|---|---|
| failures | 2 | 0 |
| hop5 to slower, max |e| (2/3/4 ppm) | 35.50 / 35.84 / 36.48 ps, lock cleared at 3 and 4 ppm | 33.34 / 33.71 / 33.96 ps, lock kept |
| hop5 to faster, max |e| | 29.89 / 29.70 / 28.78 ps | 33.31 / 33.08 / 33.30 ps |
| calibrated hops, max |e| | 2.48 to 7.22 ps | 1.54 to 4.30 ps |
| rewritten shares, off the true share | 0.02 to 0.19% | 0.00 to 0.15% |
| cold starts, max |e| over 16 windows | 0.3 / 0.4 / 0.4 ps | 0.3 / 0.5 / 0.4 ps |

The hops to the faster band got worse by 3.4 to 4.5 ps: the drift's tracking error, which had
offset their excursion, is gone; they stay 5 ps inside tau (38.3 ps). The gear is still needed:
`IDL_NOGEAR=1` at commit 10846aa gives 5 failures (hop5 cases, lock cleared 85 to 267 cycles after
the hop; hop5 max |e| 36.37 to 37.47 ps).

Cost in logic (Yosys generic cells, `make logic-synth` at commit 4c975b5): 24,431 cells with 2,068
flops, against 21,519 and 2,003 at commit e969e25 (acc's 10 finer fraction bits, r, the block
counter and sum, two flags, the 4-bit synchroniser; the multiplier that rescales r).

## Studies with the same bench (by hand, commit 10846aa, 2026-12-20 23:47 UTC)

None of these is a case of the bench; they use its study switches on build/logic/Vidl_ctrl.

- Every hop case at one drift rate (`IDL_PPM=N`): no failure at 1, 5, 6 and 8 ppm (hop5 max |e|
  32.61 to 34.38 ps, calibrated hops 1.26 to 4.28 ps, rewritten shares within 0.32%). At 5 and
  6 ppm, past the density window's 4.6 ppm without the rate path, lock was kept in every hop case
  (commit 6b1282f: 4 failures of 4 at each).
- `IDL_PPM=15`: 6 failures, all "share not rewritten" (and for hop5 the 5%-off share so kept): the
  bench's drift starts as a step and the hop comes about 3 blocks later, while r is still learning
  it, so the rewrite's check drops the measurement (doc/notes/rtl-rewrite-drift-turn.md); lock
  kept, max |e| 1.89 to 34.34 ps.
- `IDL_PPM=30`: 11 failures: lock low when the hop came (r still learning) and no share
  rewritten (r still learning, and a band lasts about 1,100 cycles at this rate, an estimate); max |e| 14.70 to 18.26 ps calibrated, 24.82 and 47.72 ps
  with the 5%-off share. `IDL_PPM=56`: 14 failures, the loop slipping (max |e| 267.73 to 418.55
  ps), as at commit 6b1282f (364.81 and 1,425.63 ps).
- The margin on the share's error (`IDL_HOP_OFF=F`, the hop5 cases' share written F times the
  true one): at 6% off (1.06, 0.94) max |e| reached 38.14 to 40.73 ps, past tau (38.3 ps) in 11
  of 12 cases, lock kept; at 7% off 43.51 to 47.72 ps, lock kept; at 10% off 67.48 to 71.05 ps
  and lock cleared in 11 of 12. So the design keeps a 5%-off share inside tau with about one
  point of share (4.3 ps of e) to spare; the excursion is set by the loop's gains (bp, Ki and the
  gear), not by the density window. Without the rate path (`IDL_NORATE=1`) at 6% off: 40.97 to
  43.63 ps.
- `IDL_RAMP=5.6` (a triangle of 5.6 ppm a cycle, 12,500 cycles each way, two periods: the
  specification's ramp): six hops, no lol, max |e| 12.43 ps; lock low for 4,096 of 50,000 cycles
  (cycles 511 to 1,023 after the drift's start, then stretches of 1,024 to 1,280 cycles starting
  300 to 400 cycles after each turn, while r relearns). With `IDL_NORATE=1`: lock low for 49,489 cycles, max |e| 130.79 ps (a share rewritten
  across a turn: doc/notes/rtl-rewrite-drift-turn.md).
- `IDL_RAMP=56,1250` (the stretch ramp, 10 us): lock low throughout, max |e| 1,252.95 ps, the loop
  slipping; 671.73 ps with `IDL_NORATE=1`. The stretch ramp is not held with or without the rate
  path (doc/notes/rtl-ramp-density.md).

## Bench `reset`, commit 10846aa, 2026-12-20 23:47 UTC

    signoff sim signoff/inudriftlock.toml reset --corner tt --out build/logic2-reset

    reset test: end reached
    unknown_bits = 0
    cpu_seconds = 0.9

Row reset_unknowns met (0).

## The integral filter's own bench, lint and synthesis (by hand, commit 4c975b5, 2026-12-20)

- `tb/idl_integral_tb.sv` (rate path, hop and gear tied off): Icarus 13.0 `4815 passed, 0
  failed`; Verilator 5.046 (`--binary --timing`) `4815 passed, 0 failed`, no warning: with
  rate_en low the filter is the first cut's, bit for bit.
- `verilator --lint-only -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL` with top idl_ctrl,
  idl_ctrl_cosim and idl_integral_cosim: no warning. The two d_cosim libraries were not rebuilt
  (vlnggen runs through ngspice, and no ngspice process was allowed for this work); their ports
  are unchanged (idl_integral_cosim ties rate_en and rate_hold low).
- `make logic-synth`: `Build succeeded: 0 errors, 0 warnings`, no latch, 24,431 generic cells,
  2,068 flops.

## Earlier runs (first round)

### Bench `logic` (sign-off run), commit 77cd7bb, 2026-12-20 23:27 UTC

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
doc/notes/rtl-hop-stale-share.md); logic_calfail met (1). Of the 24.9 CPU seconds about 20 are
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
  search is dropped and the loop locks at N 24 in its nearest band (doc/notes/rtl-search-abort.md).
- bad_writes: N 15, N 25, Ki 0 and N 22 written while locked: each flagged (STATUS bit 3), the
  register unchanged, lock kept, state LOCK; then a stop, N 15 while stopped (flagged, nothing
  started for 2,048 cycles, N still 20), N 22 and a start: locked at N 22 with Ki unchanged.

Plot: `make logic-plot` draws build/logic/logic_hop.png (the four hop cases at 3 ppm: e and the
code for 400 cycles after the hop; the RTL around the model), not committed here.

### Studies with the same bench (by hand, commit 6b1282f, 2026-12-20)

`IDL_NOGEAR=1 build/logic/Vidl_ctrl` (the gear after a hop off, CTRL bit 2 = 0): failures 6,
all in hop5_*: max |e| 38.33, 39.26, 39.65 ps to the slower band at 2, 3, 4 ppm (past tau, lock
cleared in each) and 34.26, 33.66, 32.40 ps to the faster band. With the gear (the default):
35.50, 35.84, 36.48 ps and 29.89, 29.70, 28.78 ps, two cases with lock cleared.

`IDL_PPM=5` and `IDL_PPM=6` (every hop case at one drift rate): failures 4 of 4 at each; lock was
low when the hop came in seven of the eight cases (29 cycles after it in the eighth), by the
density window alone (doc/notes/rtl-ramp-density.md); no lol, no new search; max |e| 8.35 and
5.85 ps (calibrated share, 5 ppm), 9.22 and 6.92 ps (6 ppm), 26.7 to 38.7 ps (5% off).
`IDL_PPM=30`: 32.10 and 37.01 ps with the calibrated share, lock low; `IDL_PPM=56` (about the
stretch ramp's rate): 364.81 and 1,425.63 ps, the loop slipping.

Before C0 was written with the model's I0/Ilsb (commit d65c563 and earlier) the hop figures
differed: doc/notes/rtl-bench-c0-units.md.

### Bench `reset`, commit 77cd7bb, 2026-12-20 23:27 UTC

    signoff sim signoff/inudriftlock.toml reset --corner tt --out build/logic-reset

    reset test: end reached
    unknown_bits = 0
    cpu_seconds = 0.7

Row reset_unknowns met (0). Its check was shown to catch an unknown: a copy of idl_regs without
kp's reset value (in a work folder, by hand) gave `unknown_bits = 4` (kp's two bits and two
bits of reg_rdata while the bus read KP).

### The integral filter's own bench and the two d_cosim libraries (by hand, 2026-12-20, first round)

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

### Synthesis check, commit e969e25, 2026-12-20 23:23 UTC

    yosys -p "read_slang --top idl_ctrl rtl/*.sv; synth -top idl_ctrl; select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr; stat"
    (make logic-synth)

`Build succeeded: 0 errors, 0 warnings` from the slang front end, no latch (the select assertion
passed), 21,519 generic cells with 2,003 flops (1,024 of them the share table). Without `--top`
the command in the form `read_slang rtl/*.sv; synth -top idl_ctrl` stops with
`ERROR: Module 'idl_ctrl' not found!` (doc/notes/rtl-yosys-slang-top.md). Yosys's ABC step
prints `Warning: The network is combinational`, its own remark on a sub-network, not a design
warning.
