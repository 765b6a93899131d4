# The logic's stock flow

The logic (idl_ctrl and the blocks it instantiates, without the two cosim wrappers) is taken
through the kit's stock OpenROAD flow on ASAP7 by `make flow`, which runs flow/idl_ctrl.tcl
(tclsh). The script writes the ORFS configuration under build/flow/ and runs the flow's own
Makefile from $FLOW_HOME through `finish` and then `drc` (the kit's KLayout DRC) in the same
make, then checks that every stage's log ends with its CPU time and no error, and that its result
is newer than the run's start. `make test` starts it beside the sign-off run. Bench `flow` reads
the routed result and times each corner in its own openroad session (flow/sta_corner.tcl), with
only that corner's Liberty, the project's SDC and the parasitics that the flow extracted from the
routed layout with OpenRCX (6_final.spef, one RC set for both corners).

## Settings

| Setting | Value |
|---|---|
| Front end | SYNTH_HDL_FRONTEND = slang (the ORFS here passes the files to Yosys's read_slang at once) |
| Cells | RVT and LVT (ASAP7_USE_VT), NLDM |
| Share table | the kit's fakeram7_64x21 (ADDITIONAL_LEFS, ADDITIONAL_LIBS), its one Liberty view (0.7 V, 25 C) in both corners' lists, MACRO_PLACE_HALO = 2 2 um; its GDS is an empty cell, as the platform allows for fakeram |
| Synthesis | CORNER = WC, ABC_CLOCK_PERIOD_IN_PS = 3600 |
| Corners | CORNERS = slow fast, $(WC_NLDM_LIB_FILES) and $(BC_NLDM_LIB_FILES) with the macro's view |
| Margins | SETUP_SLACK_MARGIN = HOLD_SLACK_MARGIN = 20 ps |
| Floorplan | CORE_UTILIZATION = 65%, PLACE_DENSITY = 0.75 |
| Threads | NUM_CORES = 1; global and detailed routing on every core (flow/idl_ctrl_route_threads.tcl, PRE_GLOBAL_ROUTE_TCL and PRE_DETAIL_ROUTE_TCL), since runs 15 and 16 |
| Ties | one tie cell for each 16 tied inputs (flow/idl_ctrl_ties.tcl, POST_FLOORPLAN_TCL, with SKIP_REPAIR_TIE_FANOUT), since run 12 |
| Power grid | the platform's grid with M5 stripes 0.216 um wide and the M3 level of the M2 to M5 stacks split into single cuts (flow/idl_ctrl_pdn.tcl, PDN_TCL), since run 14 |
| DRC | the kit's deck with `deep` set to `flat` and `threads(8)` to `threads(1)`, every rule as written (doc/notes/flow-drc-flat.md); in every `make flow` since 5b4ff05 |

## Clocks and constraints

The SDC (flow/idl_ctrl.sdc) is in ps and fF. Every path carries a derate of 0.95 early and 1.05
late on cells and nets, and 20 ps (setup) and 10 ps (hold) of clock uncertainty.

| Clock or group | Requirement | Why |
|---|---|---|
| ref_clk | 4.0 ns | the 250 MHz reference |
| div | 1.5 ns | during the band search the ring sweeps its bands and the edge counter runs at up to 9.64 GHz / 16 = 0.60 GHz (1.66 ns; tuning bench, ff 0 C, CI run of ae9eade), with 10% margin |
| integral filter (u_int, and what feeds it in div's domain: the enables' synchroniser, the pair's valid, the rewrite's answer, the configuration word) | 3.6 ns max delay | held in reset unless the loop runs, when div runs at the reference rate; 10% inside 4 ns |
| bus inputs, status outputs | 20% of ref_clk (min 5% and 0) | |
| tdc_bit | 30% of div (min 5%) | the TDC decides on div's edge |
| band, dac, p, kp, pen | 1.2 ns max delay from either clock | levels into the analog IP |
| rst_n | 4.0 ns max delay, no hold check | asynchronous, released through idl_rstsync |

Every path between the two clocks ends on a synchroniser's first stage or is a handshake's data,
and only those are bounded, with set_max_delay -ignore_clock_latency and no hold check:

| Crossing | Scheme | Bound |
|---|---|---|
| div edge count into ref | Gray code, two flops (u_sync_cnt) | 1.5 ns, one div period, so that the bits arrive in the order they changed |
| tdc_bit, out of range, the rewrite's toggle, the pair's answer, the status toggle, the configuration's answer into ref | two flops each | 4.0 ns |
| CTRL's enables and count_ok, the rewrite's answer, the pair's valid, the configuration's toggle, the status answer into div; the filter's reset release | two flops each (idl_rstsync for the reset) | 1.5 ns |
| the configuration word (cfg_sent into u_cfg.q) | held under its toggle | 1.5 ns |
| the pair (u_link.pair_* into the filter) | held while its valid is high and until its answer falls | 3.6 ns |
| band and code (u_status.word into u_status.q) | held under its toggle | 4.0 ns |
| the measurement after a hop (u_int.wr_* into the share link, the unit and the table's ports) | held until the answer | 4.0 ns |

The endpoints were listed on the placed and clock-tree-built block of the RTL of 938913a (OpenSTA,
`find_timing_paths` from each clock to the other, one path an endpoint): into div only u_cfg.q,
the pair's and configuration's synchronisers, the status answer's, the enables', the rewrite
answer's and u_rs_int; into ref only the synchronisers' first stages, u_status.q, and the share
link, the shared unit, the table and the read-back registers, which the measurement's held data
reach. The pair has since moved from a toggle to the four-phase handshake above; its endpoints are
bounded in the same way.

## Runs

All runs are `make flow` (or the flow's Makefile by hand for the first) on this machine with
NUM_CORES = 3, on 2026-12-22. Figures are from the flow's own reports (layout stages, both corners
loaded in one session), not from bench `flow`, unless said otherwise.

| Run | Commit | Cells | What happened |
|---|---|---|---|
| 1 | uncommitted first constraints, the flow's Makefile by hand | 25,661 after synthesis (3,034 um2) | stopped in clock tree synthesis: the enables' synchroniser held to div's 1.5 ns (doc/notes/flow-integral-enables.md); -2.59 ns at the slow corner after placement |
| 2 | 7093996 (RVT only) | 25,661 after synthesis | stopped in the repair after clock tree synthesis at -521 ps, iteration 160 (doc/notes/flow-rvt-setup.md) |
| 3 | 3f4beb7 (RVT and LVT) | 25,665 after synthesis (3,058 um2), 28,533 after the clock tree (3,224 um2, 47.5% utilisation) | see below |

Run 3, worst setup and hold slack of the flow's repair (both corners in one session, placement
and then global-route parasitics):

| Stage | Setup (ps) | Hold (ps) |
|---|---|---|
| after floorplan | -462 | +16.8 |
| after detailed placement | -503 | +17.8 |
| after clock tree and its repair | +21.6 | +20.1 |
| after global route and its repair | +20.3 | +21.1 |

CPU of run 3 by stage (user and system, seconds): synthesis 500, floorplan 172, placement 547,
clock tree synthesis and its repair 2,076 (of which 699 in repair_timing, and 398 of system time
from three threads), global route and its repair 3,889 (28 minutes of wall time). Through global
routing that is 7,190 s of CPU in 61 minutes of wall time, with 28,559 cells (3,227 um2, 47.5%
utilisation). Detailed routing began at 05:57 UTC and was at 20% of its first iteration, with no
violation, at 06:05 UTC, so run 3 has no routed figure, no bench `flow` output, no reset test of
the routed netlist and no layout picture in this record yet. The layout fault
(tests/faults/flow_setup_margin.patch) has not been tried.

## Cost

Runs 1 to 3 cost far more than CI holds: run 3 used 7,190 s of CPU up to global routing and about
18,400 s in all, most of it in the timing repair of the integral filter's accumulator path and in
the detailed routing of 28,559 cells. The logic sized for its flow (below) costs about 2,200 s, and
three quarters of that is detailed routing.

ORFS's own gcd example (asap7, 694 instances with fill and taps), routed by the flow's Makefile
(`finish`) in scratch work folders, gives each step's fixed cost. CPU seconds, user and system,
from each stage's log:

| Step | NUM_CORES = 1 | NUM_CORES = 2 |
|---|---:|---:|
| synthesis | 5.0 | 5.5 |
| floorplan | 7.7 | 8.5 |
| placement | 10.8 | 11.7 |
| clock tree | 4.9 | 5.6 |
| global route | 14.8 | 16.3 |
| detailed route | 47.6 | 48.7 |
| finish | 9.2 | 8.9 |
| all stages | 100.1 | 105.2 |
| the whole make, by GNU time | 119.0 | 122.9 |
| wall time of the whole make | 119 s | 101 s |

Each of the 19 stages loads the design and both corners' Liberty again, about 1.8 s on gcd and 7
to 10 s on the logic. The kit's DRC of gcd took 27.4 s of CPU as the kit's deck sets it
(hierarchical, eight threads, on three cores) and 18.3 s in flat mode on one thread.

On the logic a second thread adds system time in placement and the clock tree (run 8 on two
threads against run 10 on one, below: 46 s of system time against 17 s from synthesis to the clock
tree, 270 s of CPU against 251 s) and halves the wall time of detailed routing without changing
its CPU (run 4 on two threads and run 9 on one, both 13 minutes of CPU for the first iteration on
the same 13,077 cells). In CI the flow shares two cores with three benches, so a second thread
would take its time from them: NUM_CORES = 1. Since runs 15 and 16 global and detailed routing
take every core all the same, to keep the flow's chain inside CI's time (section Routing on every
core).

CI spent 8,140 s of bench CPU in the final run of a0eb53a, against its 10,800 s. The flow adds
about 2,200 s (run 8), and bench flow's timing and the reset test of the routed netlist a few tens
of seconds more: about 10,400 s. The kit's DRC of the block would add about 970 s (run 8's), which
CI does not hold, so `make test` builds the flow without it (open item flow-drc-cost). On two
cores the same benches cost 9,442 s (CI run of b431d23, 79 min 28 s); with the flow beside them
they come to about 11,600 s, over the 10,800 s, and about 97 minutes if both cores stay busy. Only
a CI run on two cores with the flow can say which holds.

That estimate was too high: the CI run of 7249256 summed 7,901 s with the flow (2,363 s of it),
and a two-core run of the same commit 7,407 s (doc/runs/ci.md). With the DRC's 814 to 930 s (runs
12 to 14) CI holds it, and since 5b4ff05 `make flow` runs the DRC every time; doc/runs/ci.md has
CI's cost with it.

## Run 3, routed (resumed by hand)

The flow process of run 3 ended at 06:06 UTC in detailed routing. Its stages were resumed from the
global route with the flow's own Makefile and the same configuration (`make -C $FLOW_HOME
DESIGN_CONFIG=build/flow/config.mk WORK_HOME=build/flow finish`, then `drc`), 2026-12-22 from
06:10 UTC, 3 threads. Detailed routing ended with 0 violations after 5 iterations (6,494, 927, 572,
4, 0), 116,673 um of wire and 0 antenna violations; finish took the rest, 11,192 s of CPU and
68 minutes of wall time in all for the resumed stages, so run 3 cost about 18,400 s of CPU.
The flow's KLayout DRC was still running after 63 minutes when this record was written: no DRC
figure.

Each corner timed by hand with flow/sta_corner.tcl (openroad, that corner's Liberty only, the SDC
with its 5% derate, the flow's 6_final.spef), as bench flow does; bench flow itself was not run,
as the resumed run wrote no time record:

| corner | setup slack | hold slack | setup TNS |
|---|---:|---:|---:|
| slow | +0.150 ns | +0.053 ns | 0 |
| fast | +0.832 ns | +0.018 ns | 0 |

So setup +0.150 ns and hold +0.018 ns at the worse corner, routed with no router violation, by hand.

## The logic sized for its flow (review of the third loop, N1)

The logic was rewritten for its job (doc/interfaces.md), and the flow was run by hand on the new
RTL with the configuration that flow/idl_ctrl.tcl writes, in work folders of their own under
/tmp, on 2026-12-22 from 15:19 UTC, on this machine beside other runs (two helpers' runs and these
side by side, load 3 to 4). Each used NUM_CORES = 2. Figures are from the flow's own logs and
reports. Cells after synthesis are Yosys's count of idl_ctrl (the macro counts as one), instances
after the route are standard cells without filler.

| Run | RTL | Change | Cells after synthesis | Instances routed | CPU, flow (of it detailed routing) | Wall | Router violations | Flow's own worst slack, setup / hold |
|---|---|---|---:|---:|---:|---:|---:|---|
| 4 | 938913a (share table in 806 flops) | CORE_UTILIZATION 45, PLACE_DENSITY 0.60 | 13,077 | 15,424 | 3,109 s (2,411 s) | 29 min | 0 | +267 / +17 ps |
| 5 | 938913a | 30, 0.40 | 13,077 | | stopped in detailed routing | | 2,649 after its first iteration (run 4: 2,933) | |
| 6 | 938913a | ABC_AREA = 1 | 13,548 | | synthesis only | | | |
| 7 | between 7984211 and c67b287 (share table in the macro, the pair under a toggle) | 45, 0.60 | 8,764 | 10,353 | 2,290 s (1,671 s) | 22 min | 0 | +217 / +13 ps |
| 8 | c67b287 (the pair held by the share link, four-phase) | 65, 0.75 | 8,509 | 9,919 | 2,227 s (1,671 s) | 21 min | 0 | +254 / +18 ps |

Detailed routing is three quarters of the flow's CPU and goes with the cell count: its first two
iterations (about 9 minutes of CPU each in run 7, 13 in run 4) route the whole block again. A lower
density left its violations after the first iteration nearly as many (run 5), and Yosys's area
mapping gave more cells, not fewer (run 6). The share table in flops cost about 4,300 cells, a
flop, an inverter on its only output (QN) and an enable's mux for each of its 806 bits and their
read mux; in the macro the flow costs 27% less CPU (run 7 against run 4). Run 8 fills the core to
65% (8,086 filler cells against run 7's 12,401), with the same cost and slacks, and
flow/idl_ctrl.tcl takes its settings. Bench flow's own timing of run 8 (flow/sta_corner.tcl by
hand, each corner alone, the SDC's derate, the flow's parasitics): setup +0.254 ns and hold
+0.048 ns at slow, setup +0.953 ns and hold +0.019 ns at fast.

The logic is 8,509 cells (1,152 um2) after synthesis against the plan's budget line of about
6,000 (open item logic-cells). Of its 1,030 flops, the band search has 237, the integral filter
193, the share link 134 (63 of them the pair it holds for the filter), the register block 99, the
crossings' words and synchronisers about 130 with the div edge count's 63, the lock detector 66,
the shared unit 63 and the sequencer 30.

### The kit's DRC of run 8

The flat deck (flow/idl_ctrl.tcl's copy of the kit's deck, `flat` and `threads(1)`) on run 8's
final GDS, with ORFS's `drc` target on the same configuration, 2026-12-22 from 17:15 UTC, on one
core beside the CI runs: 964 s of user and 5 s of system CPU, 16.6 minutes of wall time. A first
try on run 7's GDS (12,401 filler cells against run 8's 8,086) had spent about 1,200 s on the
first 323 of the deck's 561 lines when it was stopped.

It reports 13,200 items:

| Rule | Items | Where |
|---|---:|---|
| LIG.LISD.S.7 | 4,168 | LIG and LISD, the cells' own local interconnect |
| V4.M5.AUX.2 | 2,326 | the platform's via cells |
| V1.S.4 | 2,088 | V1 corner spacing |
| V0.S.1 | 2,072 | V0, inside the cells |
| V2.M3.AUX.2 | 1,134 | the platform's via cells |
| LIG.SDT.S.8 | 1,030 | LIG and SDT, inside the cells |
| M4.S.5, M4.S.3, M4.S.4 | 182 | M4 spacing, routing |
| M1.S.2 (written with a blank name by the deck) | 119 | M1 |
| M1.S.6 | 50 | M1 corner spacing |
| GATE.S.1, GATE.ACTIVE.S.4 | 24 | inside the cells |
| M5.S.5 | 4 | M5 spacing, routing |
| V5.M6.AUX.2 | 3 | the platform's via cells |

The same kinds appear in ORFS's own gcd example routed by the stock flow (doc/notes/flow-drc-flat.md),
so most come from the kit's cells and vias as they are drawn; the 186 items on M4 and M5 are
spacings in the routing that the router's own rules let through. Neither kind is mended here, and
route_violations stays open with this figure (signoff/pending).

### Runs 9 and 10: make flow on one thread

Both are `make flow` in build/flow/ with NUM_CORES = 1 and the flat deck in flow/idl_ctrl.tcl, on
this machine beside other runs (load 3 to 8). Neither reached a routed result.

| Run | RTL and settings | Cells after synthesis | Stopped | CPU of its stages until then |
|---|---|---:|---|---:|
| 9 | as run 4 (the share table in flops), 45%, 0.60, from 15:46 UTC | 13,077 | in the DRC's make, which found the RTL edited after the synthesis (15:50 UTC) and started the flow again from it, where the new RTL did not elaborate with that configuration | 3,124 s for the whole make by GNU time, to 16:38 UTC |
| 10 | 7249256, 65%, 0.75, from 17:19 UTC | 8,509 | killed from outside (signal 9) in the second iteration of detailed routing, 17:55 UTC | 1,880 s |

Run 9 made flow/idl_ctrl.tcl run ORFS's `finish` and `drc` in one make: a second make re-reads the
RTL's dates. Run 10's stages in CPU seconds: synthesis 36.8, floorplan 77.2, placement 102.7,
clock tree 34.5, global route 226.1 (of it 175 s of wall time finding the pins' access points,
which detailed routing does again), detailed routing 1,402.6 until it was killed (the first iteration 8 min 14 s
and the second 9 min 16 s of CPU, the second at 81% of a core beside the CI runs).

### The layout's picture

doc/plots/flow_layout.png is bench/plot_layout.py on the final GDS of the 5-core CI run of 5b4ff05
(M1 to M7 and their vias, and the die's outline; the macro's cell is empty in the GDS and shows as
a blank corner; the M5 stripes are the wider ones of flow/idl_ctrl_pdn.tcl). It was drawn by hand
from that run's clone, as `make flow-plot` draws it from build/flow. Until then it was run 8's.


### In CI, the run of 7249256

`make test` built the flow beside the sign-off run (doc/runs/ci.md), one thread, the settings of
run 8: 8,509 cells after synthesis, 9,919 routed, 0 router violations, the same detailed routing
iterations as run 8 (2,065, 217, 167 violations and down to 0). Bench flow: setup +0.254 ns and
hold +0.048 ns at slow, +0.953 ns and +0.019 ns at fast, as in run 8's timing by hand. The flow's
CPU was 2,363 s (detailed routing 1,809 s on one thread against 1,671 s on two in run 8). The
reset test of the routed netlist found 0 unknown output bits. The flow's process was held on one
shared core for an hour by a pinning slip, so its 95 minutes of wall time say nothing of the
flow.

### The layout fault, planted once

`make layout-fault` on a clean clone of 7249256, on one core, 2026-12-22 from 17:35 to 19:41 UTC
(4,737 s of CPU for both flows, the unpatched one and the patched copy's; 126 minutes of wall
time, its first flow slowed by the pinning slip of doc/runs/ci.md). Unpatched, bench flow gave
setup +0.254 ns and hold +0.0193 ns. With tests/faults/flow_bound_in_ns.patch (the 1.2 ns bound
on the levels into the analog IP written as 1.2, ps in this SDC) the fault's item reads
`flow_bound_in_ns pass caught by spec:setup_slack: -0.2965 ns (at least 0)`: caught by the row it
aims at. The run's own verdict is SIGNOFF FAIL, as its other rows have no bench there. make's
printing of the item then stopped on a Python f-string with a backslash, which the Makefile no
longer uses; the item above was read from the run's report.json.

### Attempts at the kit's DRC (runs 11 to 14)

Where run 8's 13,200 items lie (doc/notes/flow-drc-kit-cells.md): each item was placed against the
layout's instances with the kit's Python (klayout.db), and `make drc-cells` put each of the kit's
424 RVT and LVT cells through the same flat deck standing alone (12 s of CPU; 58 cells with items,
among them every sequential cell but the DLL latches, and both tie cells).

Each attempt is the flow of 978f7a1's RTL with run 8's settings and the change named, on one core
of this machine beside the others (cores 4 to 6, 2026-12-22 from 21:05 to 22:35 UTC), through
`finish` and the DRC in one make of ORFS, in a run folder of its own under /tmp (the config.mk
of flow/idl_ctrl.tcl with the change added; ORFS's DONT_USE_CELLS only on make's command line, as
the platform sets it with `=`). Figures are from the flow's reports and the project's timing
sessions (flow/sta_corner.tcl at each corner, as bench flow runs them), on the
routed layout with the flow's extracted parasitics, not from CI. Run 11 was a first try of attempt 1 with ORFS's
SKIP_REPAIR_TIE_FANOUT alone, which left one TIEHIx1 on 1,033 inputs unbuffered (OpenROAD's
repair did not touch the tie net); it was stopped in detailed routing, and repair_tie_fanout's
-max_fanout made one tie an input all the same on the floorplan's database.

| Run | Change | Cells after synthesis | Routed cells | Router | The kit's DRC | Setup slow / fast (ns) | Hold slow / fast (ns) | CPU of the stages (s), of it DRC |
|---|---|---:|---:|---:|---:|---|---|---|
| 8 | none (7249256's RTL) | 8,509 | 9,919 | 0 | 13,200 | +0.254 / +0.953 (CI's run) | +0.048 / +0.019 | two threads, 969 |
| 12 | attempt 1: one tie for each 16 tied inputs (flow/idl_ctrl_ties.tcl at the floorplan's end, ORFS's repair_tie_fanout skipped) | 8,632 | 9,029 | 0 | 8,512 | +0.275 / +0.935 | +0.048 / +0.018 | 3,247, 890 |
| 13 | attempt 3: AND3x1, OR3x1, AOI21x1 and OAI21x1 left out (DONT_USE_CELLS) | 8,926 | 10,292 | 0 | 13,314 | +0.197 / +0.945 | +0.043 / +0.019 | 3,128, 930 |
| 14 | attempts 1 and 2: the ties, and the grid's M2 to M5 stacks drawn to the deck (flow/idl_ctrl_pdn.tcl) | 8,632 | 9,029 | 0 | 5,052 | +0.271 / +0.942 | +0.044 / +0.018 | 3,279, 814 |

The DRC's items by rule:

| Rule | Run 8 | Run 12 | Run 13 | Run 14 |
|---|---:|---:|---:|---:|
| LIG.LISD.S.7 (tie cells) | 4,168 | 264 | 4,168 | 264 |
| V0.S.1 (tie cells, DFFASRHQNx1) | 2,072 | 1,096 | 2,072 | 1,096 |
| V1.S.4 (DFFASRHQNx1, two each) | 2,088 | 2,102 | 2,086 | 2,106 |
| LIG.SDT.S.8 (DFFASRHQNx1) | 1,030 | 1,030 | 1,030 | 1,030 |
| V4.M5.AUX.2 (the grid's stacks) | 2,326 | 2,400 | 2,472 | 0 |
| V2.M3.AUX.2 (the grid's stacks) | 1,134 | 1,171 | 1,207 | 0 |
| V5.M6.AUX.2 (the deck's check of M6) | 3 | 3 | 3 | 5 |
| M4.W.3 (pdngen's two-row V4 arrays) | 0 | 0 | 0 | 58 |
| M4.S.3, M4.S.4, M4.S.5, M5.S.5 (routing) | 186 | 218 | 200 | 270 |
| M1.S.2, M1.S.6 (AND3x1, OR3x1, AOI21x1, OAI21x1 beside neighbours) | 169 | 212 | 7 | 207 |
| GATE.S.1, GATE.ACTIVE.S.4 | 24 | 16 | 73 | 16 |
| total | 13,200 | 8,512 | 13,314 | 5,052 |

Attempts 1 and 2 are taken into flow/idl_ctrl.tcl; attempt 3 is not (294 more cells after
synthesis for about a hundred fewer items). The grid was tried first on ORFS's gcd example (the
stock grid 272 items, the new one 107, router 0 both ways; variants with one column of cuts, and
with the M3 level split at 36 nm, which broke M3's spacing). What is left is the kit's flops:
about 4,100 items in the 1,030 DFFASRHQNx1 and the 66 ties' 330, with the routing's few hundred.
No further attempt is made until the whole specification is built (signoff/pending,
route_violations).

### In CI, the run of 5b4ff05

`make test` built the flow with its DRC beside the sign-off run, on 5 and on 2 cores (doc/runs/ci.md),
with the same result both times and as run 14: 8,632 cells after synthesis (1,161.9 um2; 8,509 at
7249256, whose RTL differs from 978f7a1's only in the register block's decode of a share's
address), 66 ties, 9,029 routed (1,134.9 um2, 65.9%), 0 router violations, 5,052 items of the
kit's DRC; setup +0.2714 / +0.9422 ns and hold +0.0441 / +0.0180 ns at slow / fast. The flow's CPU
was 3,318 s on 5 cores (detailed routing 1,955 s, the DRC 877 s) and 3,399 s on 2 (the DRC
925 s); the reset test of the routed netlist found 0 unknown bits.

### Routing on every core (runs 15 and 16)

The CI run of 91715e4 was stopped at its 120 minutes with the faults group still to come, and the
CI run of 2783e13 on this machine had taken 118 minutes, most of it the flow's chain of one-thread
stages (detailed routing 59 minutes, the DRC 25, global routing 8; doc/notes/ci-timeout-flow-one-thread.md).
Runs 15 and 16 are `make flow` of 91715e4's RTL and settings in two clean clones on this machine,
side by side from 2026-12-23 23:40 and 2026-12-24 00:01 UTC (8 cores; nothing else ran beside them but a load test of about 20 s), with
flow/idl_ctrl_route_threads.tcl's `set_thread_count [cpu_count]` (eight threads): run 15 before
detailed routing only, run 16 before global routing as well. Figures are from the flow's logs, its
stage record (build/flow/stages.txt) and, for run 16, bench flow (`signoff sim ... flow`).

| | run 15 | run 16 | CI run of 2783e13 (one thread) |
|---|---|---|---|
| global routing, wall / CPU (s) | 369 / 369 (one thread; pin access 294 s) | 153 / 707 (pin access 78 s) | 455 s of CPU |
| detailed routing, wall / CPU (s) | 890 / 5,745 | 769 / 4,575 | about 3,540 (59 minutes) / 3,514 |
| the kit's DRC, wall / CPU (s) | 1,684 / 1,594 | 1,314 / 1,313 | 1,486 s of CPU |
| the whole flow, wall / CPU (s) | 3,429 / 8,211 | 2,906 / 7,226 | 6,118 s of CPU |
| detailed routing's violations by iteration | 2,460, 321, 238, 6, 0 | the same | not recorded |
| the kit's DRC | 5,083 | 5,083 | 5,083 |

- Global routing wrote the same 5_1_grt.odb on one thread (run 15) and on eight (run 16): ORFS's
  checksum 35c352d48b7a1878ef88 in both. Detailed routing wrote the same 5_2_route.odb in both
  runs (6281f1554437fce4e38d) and the same 6_final.v.
- Run 16 through bench flow: 8,589 cells after synthesis, 9,049 routed, router 0, 5,083 DRC items,
  setup +0.242 / +0.9502 ns and hold +0.0431 / +0.0192 ns at slow / fast: every figure as in the
  CI runs of e4e541b and 2783e13 on one thread.
- Eight threads cost more CPU here: detailed routing 1.3 and 1.6 times its one-thread CPU in CI,
  run 15's the higher with the other flow's stages beside it. Its wall time fell from 59 minutes to
  13 to 15, and the flow's from about 102 minutes to 48 to 57. The DRC, one thread in flat mode, is
  now the largest step of the chain (22 to 28 minutes).
- In the CI run of 2260f3a (doc/runs/ci.md) the flow ran beside the sign-off run on 8 cores:
  the same figures, global routing 254 s of wall time and 715 s of CPU, detailed routing 1,342 s
  and 6,045 s (1.7 times its one-thread CPU in the run of 2783e13), the DRC 1,433 s alone at the
  end, the whole flow 3,762 s of wall time and 8,856 s of CPU; the CI run ended after 76 minutes.
