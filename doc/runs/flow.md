# The logic's stock flow

The logic (idl_ctrl and the blocks it instantiates, without the two cosim wrappers) is taken
through the kit's stock OpenROAD flow on ASAP7 by `make flow`, which runs flow/idl_ctrl.tcl
(tclsh). The script writes the ORFS configuration under build/flow/ and runs the flow's own
Makefile from $FLOW_HOME up to `finish`, then the flow's KLayout DRC (`drc`). Bench `flow` reads
the routed result and times each corner in its own openroad session (flow/sta_corner.tcl), with
only that corner's Liberty, the project's SDC and the parasitics that the flow extracted from the
routed layout with OpenRCX (6_final.spef, one RC set for both corners).

## Settings

| Setting | Value |
|---|---|
| Front end | SYNTH_HDL_FRONTEND = slang (the ORFS here passes the files to Yosys's read_slang at once) |
| Cells | RVT and LVT (ASAP7_USE_VT), NLDM |
| Synthesis | CORNER = WC, ABC_CLOCK_PERIOD_IN_PS = 3600 |
| Corners | CORNERS = slow fast, $(WC_NLDM_LIB_FILES) and $(BC_NLDM_LIB_FILES) |
| Margins | SETUP_SLACK_MARGIN = HOLD_SLACK_MARGIN = 20 ps |
| Floorplan | CORE_UTILIZATION = 45%, PLACE_DENSITY = 0.60 |
| Threads | NUM_CORES = 3 |

## Clocks and constraints

The SDC (flow/idl_ctrl.sdc) is in ps and fF. Every path carries a derate of 0.95 early and 1.05
late on cells and nets, and 20 ps (setup) and 10 ps (hold) of clock uncertainty.

| Clock or group | Requirement | Why |
|---|---|---|
| ref_clk | 4.0 ns | the 250 MHz reference |
| div | 1.5 ns | during the band search the ring sweeps its bands and the edge counter runs at up to 9.64 GHz / 16 = 0.60 GHz (1.66 ns; tuning bench, ff 0 C, CI run of ae9eade), with 10% margin |
| integral filter (u_int and u_sync_en.q into u_int, tdc_bit into u_int) | 3.6 ns max delay | held in reset by int_rst_n unless the loop runs, when div runs at the reference rate; 10% inside 4 ns |
| bus inputs, status outputs | 20% of ref_clk (min 5% and 0) | |
| tdc_bit | 30% of div (min 5%) | the TDC decides on div's edge |
| band, dac, p, kp, pen | 1.2 ns max delay from either clock | levels into the analog IP |
| rst_n | 4.0 ns max delay, no hold check | asynchronous, released through idl_rstsync |

The crossings are bounded with set_max_delay -ignore_clock_latency and have no hold check. No
clock groups and no blanket false paths are used.

| Crossing | Scheme | Bound |
|---|---|---|
| div edge count into ref | Gray code, two flops (u_sync_cnt) | 1.5 ns, one div period, so that the bits arrive in the order they changed |
| tdc_bit into ref | two flops (u_sync_bit) | 4.0 ns |
| rewrite toggle into ref | two flops and an edge detector (u_sync_wr) | 4.0 ns |
| rewrite data (wr_bnd, wr_q_dn, wr_q_up) into the share table | held under the toggle, written two reference edges later | 4.0 ns, one period of the receiving clock |
| CTRL's enables and the override flag into div | two flops (u_sync_en) | 1.5 ns |
| loop_on_q into the filter's reset | idl_rstsync on div (u_rs_int) | 1.5 ns |

Three crossings are not through a synchroniser. They are bounded like the paths that read them,
and are listed here as findings of the flow's review of the RTL:

- The integral filter reads its configuration (k, init_code, band_init, c0) and the share table
  at the present band (q_dn_in, q_up_in) straight from the reference domain (3.6 ns). The
  configuration is written only while the loop is stopped. The share table is not: a rewrite
  after a hop writes the boundary just crossed, which is one of the present band's two entries,
  so a hop back in the div cycle where the write lands would take a value in transition.
- Band and code are read back into reg_rdata from div's domain as status words (4.0 ns).
- The override flag enters its synchroniser as `ovr != 3'd0`, logic on three reference-domain
  flops ahead of the first stage. A write that changes ovr between two non-zero values can
  glitch low, and the synchroniser can then hold rate_hold low for one div cycle.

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

The flow does not fit CI as it stands. CI has about 2,400 s of bench CPU left under its 3 hours
(8,360 s at ae9eade), and run 3 had used 7,190 s before detailed routing. Most of it is timing repair of
the integral filter's accumulator path (share multiplier and two adders in one div cycle, about
4.1 ns in RVT cells at the slow corner). On two cores the wall time would be close to the CPU
time, since most steps run on one thread. A register after the multiplier in idl_integral would
leave the repair little to do, and fewer threads would cut the system time.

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
