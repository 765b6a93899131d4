# InuDriftLock

InuDriftLock is a 4.0 to 6.0 GHz hybrid PLL for the core clock of a many-core accelerator, on the
ASAP7 predictive FinFET kit at 0.7 V (5% either way), 0 to 105 C. A three-stage CMOS ring with a
5-bit switched-capacitor band bank is fed by current into its supply node vr. An analog
proportional path (a PFD whose UP/DN pulses switch a current into vr) and a digital integral path
(a delta-sigma TDC whose bitstream feeds an accumulator that drives a 10-bit current DAC into vr)
hold it at N x 250 MHz, N = 16 to 24. The logic is SystemVerilog, clocked at the reference rate:
a start-up sequencer (which holds the first band search until the bias's gate filters have
settled after power-up: the start wait TWAIT, 65.5 us from reset's release, doc/interfaces.md),
a counter band search that records each band's code offset, the integral
filter that hops one band without a glitch near either end of its code, a lock and loss-of-lock
detector and a register block. In the loop's decks the integral filter runs inside ngspice as a
d_cosim block (Verilator), and in the model's cold starts and temperature ramps the whole logic
does, brought up over its register bus.

State: the third loop. Every analog block is a transistor design, with the review of the first
loop (L1 to L9) worked through: the TDC's common mode, the bias's vbp, the range at every corner,
every divider ratio, the loop bench's judge. The logic is built with its self-checking bench and
reset test; the behavioural model (an OpenVAF phase-domain ring and divider in an ngspice loop)
gives bandwidth and peaking at every channel; a jitter budget estimates random jitter. The
currents that set range and loop gain (the bias's roots, the DAC, the pump's replica and amplifier)
and the TDC's comparator and timing path are sized for the plan's mismatch law and shown over 30
seeds by the mismatch bench `match` and the offset bench. The other findings of the second loop's
review are worked through too (doc/design_review.rst). Every bench has run at every corner with
every wire load doubled (`make wire2`, doc/runs/wire2.md), and the datasheet (doc/datasheet.md)
gives each row's margin at both loads. The logic was rewritten after the review of the third loop
(N1 to N4): one shared sequential multiplier and divider for the rare arithmetic, the share table
in the kit's fakeram7_64x21 macro, every crossing through a synchroniser or a toggle handshake, a
loss of lock flagged at the end of the range and hops held by an override. It synthesises to 8,589
cells (25,665 before; CI runs of e4e541b), and goes through the kit's stock OpenROAD flow by one Tcl script (`make
flow`), then the kit's KLayout DRC, which CI builds beside its sign-off run: bench flow judges the
routed block's violations (the router's and the DRC's) and both corners' timing, and the reset test
also runs on the routed netlist. On the routed layout of those runs the DRC finds 5,083 items, nearly all inside the kit's own flops
and tie cells, which break the kit's deck standing alone (`make drc-cells`; signoff/pending). A fault planted
in the logic is caught by the logic bench; the layout's fault is planted alone by `make
layout-fault`. The whole logic runs in the model's loop (model/idl_loop_ctrl.cir): cold starts
from reset lock at N = 16, 20 and 24 at every corner (`make start`, doc/runs/start.md), and the
0 to 105 C ramp in 100 us with band hops gives no slip and 34.2 / 21.1 / 38.0 ps of phase error
at tt / ss / ff (`make ramp`, doc/runs/ramp.md, model). The ramp benches cost about 3,400 s of
CPU at three corners (fits at four temperatures, a cold start of 157,000 reference cycles of band
search, the ramp), so they run by make and not in CI, whose 3 hours of bench CPU can't hold them;
their rows stay open. The pump sized by its DC current is the circuit fault that the
model's bandwidth row catches. Not built yet: the spectrum monitor and the second fault in a
circuit. signoff/pending lists every open item with its reason.

## Block diagram

```
 ref 250 MHz --+--> idl_pfd --up/dnb--> idl_pump ---- Ip pulses ---------------+
               |     (pen)               (kp1:0)                                v
               +--> idl_tdc --tdc_bit--> [rtl: idl_ctrl] --d9:0--> idl_dac ------> vr
               |     tau, 3 x idl_mux2,   idl_seq, idl_band_search,     ^          |
               |     idl_tdc_gate,        idl_integral (hops),          |          v
               |     idl_tdc_cp,          idl_lockdet, idl_regs    idl_bias   idl_ring (b4:0 from
               |     idl_strongarm        --b4:0, p3:0, kp, pen-->  (iref)      |    idl_ctrl)
               |                                                                | o3
               |                                                             idl_buf --> clk_out
               +------------------------------ div <-- idl_divider (p3:0) <-- odiv
                                                    (idl_div23_tspc + 3 x idl_div23)
```

`analog/` holds one leaf block a file (the thirteen cells of the sign-off configuration);
`analog/idl_tdc.sp`, `analog/idl_divider.sp` and `analog/idl_pll.sp` are parents that decks
include. Interfaces, signs, idl_ctrl's ports and registers: doc/interfaces.md.

## Results

The datasheet, doc/datasheet.md, holds every row of the specification at each corner with the
wire loads as estimated and doubled, its limit and margin, the mismatch figures and the further
figures, each naming its run and whether it comes from the model or the schematic. The main rows,
from the CI run of 2f1c08e (doc/runs/ci.md) and, after the slash, the run of `make wire2` at
dbf7c5c (every wire load doubled, doc/runs/wire2.md):

| row | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| fmin, fmax (worst of 0 and 105 C) | 2.74, 8.10 / 2.74, 8.07 GHz | 2.17, 6.94 / 2.17, 6.91 GHz | 3.42, 9.24 / 3.42, 9.21 GHz | <= 4.0, >= 6.0 GHz | tuning bench, schematic |
| least band overlap | 42.7 / 43.9% | 34.9 / 36.1% | 50.6 / 51.3% | >= 15% | as above |
| locked (settling run and transistor run) | 1 / 1 | 1 / 1 | 1 / 1 | 1 | loop bench, schematic |
| static error | 0.19 / 0.09 ps | 0.55 / 1.08 ps | 0.78 / 0.47 ps | <= 10 ps | loop bench's settling run, schematic |
| TDC offset, 3 sigma over 30 seeds | 3.04 / 4.06 ps | 4.78 / 6.40 ps | 2.22 / 2.93 ps | <= 10 ps | offset bench, schematic |
| reference spur | -48.0 / -48.5 dBc | -45.8 / -46.0 dBc | -52.1 / -50.0 dBc | <= -35 dBc | loop bench's settling run, schematic |
| power at 5 GHz | 1.89 / 1.90 mW | | | <= 30 mW | loop bench's transistor run, schematic |
| bandwidth, every channel (least) | 5.70 / 6.68 MHz | 6.33 / 6.40 MHz | 6.34 / 5.88 MHz | 3 to 15 MHz | model bench, model |
| peaking, every channel (most) | 1.24 / 1.12 dB | 1.15 / 1.32 dB | 0.93 / 1.18 dB | <= 2 dB | as above |
| random jitter, 10 kHz to 100 MHz | | 1.13 / 1.25 ps | | <= 5 ps | model bench: an estimate from sensitivities and device noise |
| model against transistors (agree) | 45.0 / 46.0% | 15.4 / 18.5% | 49.8 / 47.2% | <= 20% | loop bench, model against schematic; not met at tt and ff (signoff/pending) |
| logic's flow: violations, setup and hold slack | | 5,083 (router 0); +0.242 ns; +0.043 ns | 5,083 (router 0); +0.950 ns; +0.019 ns | 0; >= 0; >= 0 | routed layout, CI runs of e4e541b (doc/runs/ci.md); the violations are the kit's DRC's, nearly all inside the kit's cells (signoff/pending) |

CPU of CI, with the logic's flow, its DRC and the circuit fault's three reruns of the model bench:
the CI run of 2260f3a on 8 cores took 76 min 5 s of wall time and summed 21,332 s of bench CPU
over 25 bench runs (5.93 h, over the 3 hours; doc/runs/ci.md), the flow 8,856 s of it. Its global
and detailed routing take every core, so that the flow's chain of stages stays inside CI's 120
minutes (the CI run of 91715e4, routing on one thread, was stopped there); on this machine that
costs CPU, the routing's own and that of the benches beside it. The same benches summed 9,482 s
(2.63 h) in 78 min 4 s on 5 cores of a faster machine, with the routing on one thread (the run of
e4e541b). Open item ci-cpu-budget (signoff/pending).
Plots: doc/plots/ (tuning curves, lock transient, model against transistors, closed-loop
transfer, phase noise by source, the TDC's transfer, the logic's routed layout), listed in the
datasheet.

## The loop bench and its two runs

The loop on transistors alone takes far longer than the specification's 30 minutes a corner
(ngspice with ASAP7's BSIM-CMG needs a 2 ps largest step wherever the ring runs: about 76 s of CPU
a reference cycle for the whole idl_pll, doc/runs/loop-tt.md), so the specification's two-run
form serves, and `locked` is 1 only when both runs pass:

1. the settling run: every block as transistors except the ring, its buffer and the divider,
   which are one behavioural block (model/beh/idl_vcodiv_beh.sp) fitted from the transistor
   idl_pll's own open-loop run at the corner (the bench stops when the two differ by more than 3
   codes at one code, and prints the difference), its div high for the real divider's 8 input
   cycles and driven as ref is; it starts from the preset code (the tuning fit, moved by the
   pump's Q0 and refined by a run with the code held and the PFD on) with a stated initial phase
   error of +10 ps, and runs in blocks of cycles until its tail has settled (drift <= 1 ps and the
   TDC's bit density within 1/2 +- 1/16) or 96 cycles have passed; static error, delta and spur
   come only from a settled tail, and `locked` also needs the tail's codes inside [16, 1007];
2. ten reference cycles on transistors alone (the whole idl_pll, its divided clock from the real
   divider, every divider cell started from a stated state), started from the settled code with
   the band bank's off plates set at their running level and the TDC's comparator decided in the
   operating point, the PFD and the logic held off for 2 open cycles, and div placed 20 ps late:
   the right count of divided edges and a correction of the right sign; power comes from this run.

The loop is designed from measured gains (design review R8): Kc from the ring at its band and
code, Ip from the pump's charge per cycle through the PFD near e = 0, tau from the TDC's own fit at the corner (tau = 1/(2 gain)), its zero into the design, Ki = 2^-k for zeta >= 1 (model/idl_equations.py).

## Commands

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice
45 with ASAP7's OSDI model, OpenVAF, Verilator, Icarus Verilog and make (and Python's matplotlib
for the plots, and for `make flow` OpenROAD-flow-scripts in $FLOW_HOME with Yosys, OpenROAD and
KLayout). Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on signoff/pending.

    make lock    # the main job: builds the logic for d_cosim, runs the loop bench at the typical
                 # corner (build/lock/) and draws its lock transient (build/lock/lock_tt.png)
    make test    # CI's tests: builds the logic and the model, runs the measurements' tests
                 # (tests/run.py), then `signoff run signoff/inudriftlock.toml`, whole, with
                 # the logic's flow (make flow) built beside it

`.ci/run` installs what it uses, calls `make test`, and then prints the run's CPU time (each
bench's cpu_seconds summed) and the machine's core count.

Other targets: `make channels` (every divider ratio at every corner on transistors,
doc/runs/channels.md), `make bias-start` (the bias's start after power-up at every corner and
temperature end, which sizes the start wait; doc/runs/bias-start.md), `make logic-bench`, `make reset-bench`, `make logic-synth` (Yosys, no
latches), `make cosim-ctrl` (idl_ctrl as a d_cosim block), `make vco` (the model's OSDI library),
`make dac-worst` (the loop's equations at the mismatch bench's worst DAC seed, read from one sign-off
run's folder; doc/runs/dac-worst.md), `make range-extremes` (the tuning sweep with iref scaled to I0's
3-sigma extremes at ss 0 C and ff 105 C; doc/runs/match-bias.md), `make crossings` (each block's
shortest bench at the corners' crossings: ss at 0 C, ff at 105 C and 0.665 V, and the passives
against the transistors; doc/runs/crossings.md), `make tdc` (bench tdc at the three corners, its
record in doc/runs/tdc.md and doc/plots/tdc_transfer.png; `make tdc-plot` redraws them),
`make start` and `make ramp` (the whole logic in the model's loop: cold starts at N = 16, 20 and
24, and benches ramp and ramp10, at every corner; records doc/runs/start.md and doc/runs/ramp.md;
`make ramp-plot` draws doc/plots/ramp_tt.png), `make jitter-budget` (the jitter budget with its own fits at ss, a cross-check of the model
bench's estimate), `make plots RUN=...` (the plots of one finished sign-off run, each captioned
with its run, commit and corner), `make wire2` (every bench at every corner with every wire load
doubled, the configuration's variant `-D wires=2x`, and its record doc/runs/wire2.md against the
run RUN), `make datasheet RUN=... WIRE2_RUN=...` (the datasheet's table of rows from both runs),
`make flow` (the logic through the stock OpenROAD flow on ASAP7, flow/idl_ctrl.tcl, results in
build/flow/, with the kit's DRC after it; `make drc-cells` puts each of the kit's cells alone
through the same deck; `signoff sim signoff/inudriftlock.toml flow` judges it
and `signoff sim signoff/inudriftlock.toml reset` runs the reset test on the RTL and on its routed
netlist, each calling make flow first) and `make flow-plot` (the routed layout's picture). Benches
that no row reads (tdc, jitter_budget, channels, pfd_pump) are in bench/sweeps.toml, which
includes the sign-off configuration: CI runs exactly the benches of signoff/inudriftlock.toml.
`make test` starts make flow beside the sign-off run, and benches flow and reset wait for it.

The tests of the project's own measurements (bench/measure.py and the benches' figures; tests/,
inputs in tests/cases/) run first in `make test` and alone in `make unit`, and close with a line
`N passed, N failed`. A failing test listed in signoff/pending under its key `test-NAME` is a miss
that does not fail the run, and a listed miss that passes does.

## Layout of the repository

analog/ (blocks), bench/ (the measurements, measure.py; benches: tune, tdc, offset, match, channels, logic, reset, the loop's deck
builders, the pump's fits, the jitter budget's decks), rtl/ and tb/ (SystemVerilog), model/ (the
command benches' entry idl_model.py, the Verilog-A ring and divider, the behavioural loop deck, the
model bench, the loop's equations, the jitter budget, the worst DAC seed's loop, behavioural
stand-ins), tests/ (tests of the project's own measurements), signoff/
(configuration, the locked limits copy, the open items), flow/ (the logic's flow script, its SDC
and the corner timing script, Tcl), doc/ (the datasheet, interfaces, the design review table
design_review.rst, notes on design failures, run records, plots).
