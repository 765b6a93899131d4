Design review
=============

The plan was reviewed before any circuit was drawn, and the landed loop was reviewed twice more,
first at the typical corner and then at every corner. The findings are kept here with the failing
case that showed each one, its severity, the fix or the reason for none, and the test or run that
covers it. The findings come from "InuDriftLock: design review of the plan" (R1 to R9, the plan),
from a second reading of the plan against the specification (C1 to C3, cases worked by hand,
nothing simulated then), and from its sections "Review of the first loop (tt)" (L1 to L9), "Review of the second loop (every
corner)" (M1 to M8) and "Review of the third loop (matching, repairs, wire loads, the flow)" (N1 to
N7).

We grade severity as follows:

- **high**: a binding row fails, or the loop or the logic does the wrong thing in normal use
- **medium**: a row sits at its limit, or a failure can pass CI unseen
- **low**: a record, plot or comment that no longer matches its run or device

A finding is closed only where the named run was made and its figure is recorded in doc/runs/.
An open finding has its row in signoff/pending, which CI prints.

The plan
--------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - TDC gating followed the clocks' high times (mask equal to the earlier clock), so the
       integrator saw about 400 ps in place of ``tau + e`` and the integral path went bang-bang: 30
       to 50 ps of static error at tt, N = 20
     - high
     - idl_tdc_gate makes edge-triggered non-overlap pulses (up = c1a.!c2a, dn = c2a.!c1a),
       reset about 100 ps after the later rising edge
     - bench ``tdc`` (``make tdc``): density against edge difference, div from the real divider at
       N = 16 and 24, the loop's own bias and drivers
     - closed: gain -6.0 / -1.0 / -11.2% of 1/(2 tau) at tt / ss / ff, zero -0.35 / +0.56 / -1.03
       ps from the PFD's (doc/runs/tdc.md)
   * - R2
     - The TDC integrator's UP and DN sources conducted for the whole overlap, so 2% mismatch gave
       26 to 40 ps of offset
     - high
     - idl_tdc_cp driven by the non-overlap pulses only; its DN sink's gate on vcm, so the idle
       currents are equal by construction
     - bench ``offset`` (row offset_3sigma, 30 seeds)
     - closed: 4.73 / 7.32 / 3.22 ps at 3 sigma (CI run of 9450461, doc/runs/offset.md)
   * - R3
     - The PFD's zero and the TDC's zero differ by Delta, and the pump then makes the reference
       spur: -35.6 dBc at ss, N = 24 with 11 ps of Delta
     - medium
     - Delta budgeted at 6 ps, pump mismatch at 5%, reset pulse at 20 ps
     - bench ``loop`` prints delta_ps beside spur_dbc (row ref_spur); bench ``offset`` prints
       Delta under mismatch
     - row met: -45.6 / -45.7 / -49.8 dBc (CI run of 9450461); Delta at 3 sigma above its budget,
       open (``pfd-delta``)
   * - R4
     - The band search counted with the proportional path live, which pulled every band within
       ``bp*fv`` onto ``N*fref``, so the choice was arbitrary and a short ring went unflagged
     - high
     - idl_pfd's pen holds the PFD in reset, and idl_seq holds pen low through the search
     - logic bench cases: a band inside ``bp*fv`` (the nearest is chosen) and a ring 1.5% short
       (cal_fail)
     - closed in the logic bench (doc/runs/logic.md)
   * - R5
     - The lock detector saw neither slips nor a stopped divider (a saturated bit keeps a density
       of 1/2, and a detector on div freezes)
     - high
     - idl_lockdet on ref counts div edges in each 256-cycle window
     - logic bench cases of a slipping loop and a stopped div
     - closed: each flagged 257 cycles after it starts (doc/runs/logic.md)
   * - R6
     - Hop offsets were too coarse (2.4 MHz a count) and went stale with temperature, so a hop
       missed by 70 to 100 ps
     - high
     - windows of at least 6,000 cycles, offsets stored as a share of the ring current and
       rescaled at each hop, rewritten after each hop
     - logic bench hop cases with a share 5% off; the ramp bench
     - logic bench closed (33.3 to 34.0 ps, tau 38.3 ps, doc/runs/logic.md); the ramp bench at every
       corner by ``make ramp`` at 49f5dcd: largest error 34.2 / 21.1 / 38.0 ps at tt / ss / ff, at
       hops (model, doc/runs/ramp.md); not in CI, its CPU (``inudriftlock:spec:ramp_error``)
   * - R7
     - vr sits up to 0.29 V under VDD at ff 105 C, and a buffer switching against VDD gave 25 to
       30% duty
     - medium
     - idl_buf's first stage AC-coupled and self-biased by a feedback resistor
     - bench ``tune`` prints VDD - vr, the sources' margin and clk_out's duty
     - closed: duty 50.6 to 52.1% at every corner and temperature end (doc/runs/tune-tt.md,
       tune-ss.md, tune-ff.md)
   * - R8
     - The pump was sized for an ideal current-controlled oscillator, which gives 2.1 dB of
       peaking (2.6 dB with tau 25% low)
     - medium
     - Ip sized from the measured Kc of each band and corner
     - bench ``model`` prints bp, zeta, bandwidth and peaking for every channel (rows bandwidth,
       peaking)
     - closed (doc/runs/model.md)
   * - R9
     - The loop bench's serial chain alone passed 30 minutes of CI
     - medium
     - each bench fits only what it uses; the transistor run starts from the fitted band and code
     - every bench prints cpu_seconds, and .ci/run sums them
     - closed with L7 (doc/runs/ci.md)
   * - C1
     - When div falls before ref rises during acquisition, a mask that needs both clocks high
       steers the TDC the wrong way
     - high
     - idl_tdc_gate is timed from the rising edges alone
     - bench ``tdc``, case C1: e held at six values over a whole reference cycle
     - closed: every cycle's charge has e's sign or vint sits at that rail, tt / ss / ff
       (doc/runs/tdc.md); div from a source with the real divider's high time, not from the
       divider itself
   * - C2
     - The TDC's muxes switch where ref falls, and a ref duty of 55% makes a false pulse
     - medium
     - the new bit reaches the mux selects through a latch open only while ref, div and the
       delay's output are all low
     - bench ``tdc``, case C2: 40% and 60% ref duty
     - closed: within 0.57 ps of zero and 1.9% of gain of the 50% transfer (doc/runs/tdc.md)
   * - C3
     - The ramp rows can pass without a single band hop
     - medium
     - the ramp bench starts from codes near both ends and fails when a hop up or down is missing
     - bench ``ramp``
     - closed by ``make ramp`` at 49f5dcd: the placed runs hop up and down at tt and ff, and up at
       ss, where the drift at N = 24 (about 350 codes) can't carry any start across 972 (band step
       about 640 codes), so no hop down is due there (doc/runs/ramp.md); the bench is not in CI

The first loop
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - L1
     - The settling run's behavioural ring and the transistor idl_pll sat 72 codes apart at one
       code (tt, N = 20), and the behavioural div had 50% duty
     - high
     - the behavioural ring fitted from the transistor idl_pll's own open-loop run; div with the
       real high time through ref's drivers
     - bench ``loop`` prints beh_trans_codes and stops above 3
     - closed: +0.78 / +0.35 / -0.88 codes (CI run of fb5df79, doc/runs/ci.md)
   * - L2
     - vbp carried DC through a 100 kohm filter, and 0.37 mV of it moved I0 by about 50 codes
     - high
     - I0 has its own mirror leg and gate filter; vbp is a diode node with its capacitor across it
     - bench ``tune`` prints vbp_shift_codes with every consumer of vbp attached
     - closed: at most 0.23 codes (doc/runs/bias-vbp.md, tune-tt.md, tune-ss.md, tune-ff.md)
   * - L3
     - With the integral code held at 1023 the loop reported locked at 8.3 ps while nothing could
       follow drift
     - high
     - locked also needs the tail's codes inside [16, 1007] and a bit density of 1/2 +- 1/16; a code
       outside the DAC stops the bench
     - bench ``loop``; measurement tests of the tail judge
     - closed in the bench
   * - L4
     - The static error was read from a tail that moved 7.1 ps across its 16 cycles
     - high
     - the figure counts only with a drift of 1 ps or less and the density in range
     - bench ``loop``; measurement tests of the tail judge
     - closed: every corner settled in CI (doc/runs/ci.md)
   * - L5
     - The pump's fit dropped its charge at e = 0 (Q0), and the preset run never saw it
     - medium
     - Q0 measured with I0 on the node; the preset moved by ``Q0/(T*Ilsb)`` and refined by a held-code
       run
     - bench ``loop`` prints q0_codes and held_shift_codes
     - closed (CI run of fb5df79, doc/notes/loop-dac-start.md)
   * - L6
     - In the loop, vcm sat at 0.142 V in place of VDD/2, so every bit was 1 for 10 to 13 cycles and
       the TDC's zero moved by about 10 ps
     - high
     - idl_tdc_cp's DN sink takes its gate from vcm, so the idle currents cancel under the loop's
       own bias
     - bench ``tdc`` with the loop's bias, drivers and divider; bench ``loop`` prints delta_ps
     - closed: vcm 0.347 / 0.352 / 0.336 V in the loop deck (CI run of fb5df79)
   * - L7
     - One CI run took 7.2 hours of CPU (3.5 hours on 2 cores, past the 120 minutes)
     - high
     - a growing time step where nothing switches; the settling run started from the model's state;
       the transistor run's plates set and 2 open cycles
     - .ci/run sums cpu_seconds, budget 3 hours
     - closed: 9,442 s on 2 cores, 79 min 28 s (CI run of b431d23, doc/runs/ci.md)
   * - L8
     - fmax was 6.10 GHz at ss 0 C and fmin 4.06 GHz at ff 105 C, and two sources were out of
       saturation
     - high
     - the ring's fixed load, band unit and vr capacitor resized; the DAC's diode and I0's density
       set for the range
     - bench ``tune`` (rows fmin, fmax, band_overlap)
     - closed: fmin at most 3.62 GHz, fmax at least 6.74 GHz, overlap at least 30.0%
       (doc/runs/tune-tt.md, tune-ss.md, tune-ff.md)
   * - L9
     - The divider was run on transistors at three of its nine ratios, and odd ratios counted one
       short
     - medium
     - the TSPC cell's clock PMOS moved next to its output
     - ``make channels`` and ``make loop-ratios``
     - closed: 63 of 63 divider runs, 27 of 27 loop-deck runs (doc/runs/channels.md)

The second loop
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - M1
     - The bias's one- and two-fin roots spread I0 and Ip by 26% (sigma, 30 seeds), and the range
       rows fail at about half a sigma
     - high
     - degenerated l=200n NMOS roots, I0's diode and source at l=60n, vbp's diode at l=160n
     - bench ``match`` (rows match_i0, match_ip); ``make range-extremes``
     - closed: I0 5.5 / 4.1 / 6.4%, Ip 3.7 / 2.8 / 4.3% at 3 sigma (CI run of 9450461); fmax 6.72
       GHz at ss 0 C and fmin 3.52 GHz at ff 105 C at I0's extremes (doc/runs/match-bias.md)
   * - M2
     - The binary-weighted DAC stepped backwards at 511 to 512 in 12 of 30 seeds (DNL sigma 19 LSB)
     - high
     - units 32 fins at l=1u, a long and wide reference chain
     - bench ``match`` (row match_dnl); ``make dac-worst``
     - closed: 1.79 / 1.39 / 2.01 LSB (CI run of 9450461); at the worst seed the static error does
       not move (model, doc/runs/dac-worst.md)
   * - M3
     - The pump's UP and DN differed by a fifth of Ip (sigma), so the spur reached about -37 dBc
     - medium
     - a full-size replica, long degenerated sources and sinks, a 64-fin amplifier pair
     - bench ``match`` (row match_updn); bench ``offset`` (Delta)
     - row met: 2.7 / 2.1 / 3.1% (CI run of 9450461); Delta at 3 sigma and the larger Q0 open
       (``pfd-delta``, ``pump-q0-matching``)
   * - M4
     - The comparator's offset (19 mV sigma) was left out of the static-error goal
     - medium
     - pair 8 fins at l=40n; the offset bench closes the TDC's loop through its own comparator
     - bench ``offset`` (row offset_3sigma, goal static_phase_error_ps)
     - closed: goal 6.22 / 7.95 / 3.52 ps (CI run of 9450461)
   * - M5
     - Any reset of the integral filter after a share rewrite wrote zeros into boundary 0 (2794/2918
       to 0/0 after a hop from band 9, its rewrite and a stop)
     - high
     - the share rewrite's crossing (rw_en) is taken only while the loop runs, masked by the flop
       whose fall starts the integral filter's reset; a measurement during which an override was
       held writes no share
     - logic bench cases share_reset_stop, share_reset_lol, share_reset_timeout and
       share_override, each reading all 32 share pairs back
     - closed: boundary 0 stays at 2794/2918 after a stop, a loss of lock and a time-out (4
       failures on the RTL of a98dab4, none at f5ecaed; doc/runs/logic.md); the hops behind a held
       override are open (``ovr-hops``)
   * - M6
     - The project's own measurements had no tests, so a swapped edge or a factor of 2 would pass CI
     - medium
     - one module of measurements that the benches import, with tests of known answers
     - tests/run.py, first in ``make test`` and alone in ``make unit``
     - closed: 70 passed, 0 failed; the benches' figures unchanged at tt (doc/runs/measurements.md);
       one find mended, the TDC fit dropped a cycle whose e was NaN
       (doc/notes/tdc-fit-missing-edge.md)
   * - M7
     - The corners' crossings (slow and cold, fast and hot at low supply, passives against
       transistors) were never run
     - medium
     - each block's shortest bench at the four crossings
     - ``make crossings``
     - closed for the range, the divider, the TDC and the matching rows at all four crossings
       (b22f7a7, doc/runs/crossings.md, schematic; bench tdc mended for its sweep's start); open:
       the PFD's reset pulse 21.7 and 22.8 ps at two crossings and 23.4 ps at ss
       (``crossings-pfd-reset``), the pump's UP/DN 5.57% at vr 0.55 V at ff 105 C 0.665 V
       (``crossings-pump-updn``)
   * - M8
     - Plots and figures from other runs than their captions named, and three comments that
       disagreed with their devices (idl_ring's Cvr, idl_bias's Npd density, idl_strongarm's
       precharge time)
     - low
     - every plot drawn by a make target from a named run with its commit in the caption; the
       README's figures from one CI run; the three comments mended; benches that no row reads
       moved to make targets
     - ``make plots`` on the CI run that the README names
     - closed: the plots drawn by ``make plots`` from the CI run of ae9eade and by bench tdc's runs
       at 24f24e9, each caption naming its run and commit; the README's figures from the CI run
       of ae9eade; bench tdc, jitter_budget and channels moved to bench/sweeps.toml and make
       targets, so signoff/inudriftlock.toml holds only what CI runs

The third loop
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - N1
     - idl_ctrl synthesised to 25,665 ASAP7 cells, mostly arithmetic done once a hop built to
       finish inside one div cycle and a share table in flops with three write and three read
       ports; its flow cost about 18,400 s of CPU, so CI judged none of the flow's rows
     - high
     - one shared sequential multiplier and divider (idl_arith) for the band search, the hop
       offsets (worked out at the thresholds and held for the filter with the present band's
       pair) and the rewrite; r's rescale on the filter's own measurement adder; the share table
       at 13 bits in the kit's fakeram7_64x21 macro; registers sized for their ranges
     - bench ``flow`` (``cells``); the logic bench's cases as before
     - partly closed: 8,589 cells after synthesis (13,077 with the table in flops), the flow
       with its DRC 3,681 s of CPU and inside CI (CI runs of e4e541b, doc/runs/ci.md;
       doc/runs/flow.md); the budget line of 6,000 cells is missed (``logic-cells``)
   * - N2
     - Three crossings not through a synchroniser: the share pair read straight from the
       reference domain while a rewrite can land, the override decode ahead of its synchroniser,
       band and code read back as status words
     - medium
     - the pair sent into div's domain under a toggle after each hop and each table write, the
       hop waiting for its band's pair; the configuration (Ki, the start band and code, OVR and
       the held band and code) one word under a toggle; band and code read back under a toggle;
       the measurement after a hop handed over under the filter's toggle and answered
     - the flow's SDC, which bounds only synchroniser first stages and handshake data between the
       two clocks; logic bench case rewrite_hop_back
     - closed: every path between the clocks listed by OpenSTA on a placed block ends on a
       synchroniser or a handshake's data (doc/runs/flow.md); rewrite_hop_back passes (logic
       bench at 7984211), though zero-delay simulation cannot show a value caught in transition
   * - N3
     - Locked in band 0 with the ring slowing 4 ppm a cycle, the code pinned at 1023, lock
       cleared on density alone, the loop slipped with no lol and hopped 16 times the wrong way
       in acquisition; cal_fail was never raised
     - high
     - lol on a wrong count once lock has been held, whatever the lock bit; hops only while the
       lock detector's last window counted right, and none after the code pinned at the end of
       the end band; STATUS bit 7 (out of range) for that pin; a search that ends in that end
       band again goes to CALFAIL
     - logic bench cases band_edge_slow, band_edge_fast, band_end_again, share_reset_lol_acq
     - closed: all pass (logic bench at 7984211, 0 failures); the second loop's time-out case
       rewritten for the new rule (doc/notes/rtl-timeout-after-lock.md)
   * - N4
     - While an override held band or code the filter hopped band 9 to 5 behind it, and the loop
       relocked only through the acquisition time-out and a new search (173,510 cycles)
     - medium
     - no hop and no rewrite while OVR is non-zero; the filter's code and band follow the held
       ones, so the release goes on from them
     - logic bench case share_override (relock within two windows after the release, in the band
       held)
     - closed: lock again 633 cycles after the release, in band 9 (logic bench at 7984211)
   * - N5
     - The pump sized for matching leaves 3.8 to 3.9 fC a cycle at e = 0, which moved the spur to
       -45.6 / -45.7 / -49.8 dBc; the PFD and pump's zero spreads 10 to 13 ps at 3 sigma against
       the plan's 6 ps, and the reset pulse is 23.4 ps at ss
     - medium
     - for a later issue: a pump whose switched current keeps flowing, the PFD's paths sized for
       the law
     - the loop bench's settling run at ss with the worst seed's PFD and pump mismatch; Q0 at
       every corner
     - open (``pump-q0-matching``, ``pfd-delta``, ``crossings-pfd-reset``)
   * - N6
     - The band bank's off capacitors float, held only by their switches' leakage
     - medium
     - for a later issue: each off plate pulled to a defined level
     - the tuning bench's rows with the pull; the loop bench's transistor run started from the
       pulled level
     - open (``ring-off-plates``)
   * - N7
     - None of the flow's own checks had run on a routed result in CI: the KLayout DRC of run 3
       did not finish, the routed netlist's reset test had not run, the layout fault had never run
     - medium
     - with N1, the flow, its DRC and the routed netlist's reset test inside CI
     - bench ``flow`` (route_violations, setup_slack, hold_slack) and the reset test of the routed
       netlist in CI; the layout fault's run
     - partly closed: the flow, its DRC (flat mode) and the routed netlist's reset test run in
       CI, and setup_slack and hold_slack are met there (+0.242 and +0.019 ns at the worse
       corners, CI runs of e4e541b on 5 and 2 cores); route_violations is 5,083, the kit's DRC's
       items, nearly all inside the kit's flops and ties, which break the kit's deck standing
       alone: out of reach by the kit's cells after three recorded attempts (13,200 to 5,052,
       doc/notes/flow-drc-kit-cells.md); the layout fault is release-only and planted alone by
       ``make layout-fault`` (``fault-layout``)
