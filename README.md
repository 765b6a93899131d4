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
d_cosim block (Verilator).

State: the second loop. Every analog block is a transistor design, with the review of the first
loop (L1 to L9) worked through: the TDC's common mode, the bias's vbp, the range at every corner,
every divider ratio, the loop bench's judge. The logic is built with its self-checking bench and
reset test; the behavioural model (an OpenVAF phase-domain ring and divider in an ngspice loop)
gives bandwidth and peaking at every channel; a jitter budget estimates random jitter. The
currents that set range and loop gain (the bias's roots, the DAC, the pump's replica and amplifier)
and the TDC's comparator and timing path are sized for the plan's mismatch law and shown over 30
seeds by the mismatch bench `match` and the offset bench. The other findings of the second loop's
review are worked through too (doc/design_review.rst). Every bench has run at every corner with
every wire load doubled (`make wire2`, doc/runs/wire2.md), and the datasheet (doc/datasheet.md)
gives each row's margin at both loads. The logic goes through the kit's stock OpenROAD flow by
one Tcl script (`make flow`), but the flow costs more CPU than CI has left, so CI does not build
it and its rows stay open. A fault planted in the logic is caught by the logic bench. Not built
yet: the temperature ramp, the spectrum monitor and the two faults in circuits. signoff/pending
lists every open item with its reason.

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

Sources: "schematic" is transistors with estimated wire loads and no layout (nothing analog is
drawn on ASAP7); "model" is the behavioural loop with its parameters fitted from schematic runs at
the same corner in the same bench run. Corners: tt (0.70 V, 25 C, N = 20), ss (0.665 V, 105 C,
N = 24), ff (0.735 V, 0 C, N = 16); the tuning rows also at 0 and 105 C. Each figure names its run;
the run records are in doc/runs/. "CI run" is `.ci/run` on a clean clone (doc/runs/ci.md).

| figure | tt | ss | ff | limit | run, source |
|---|---|---|---|---|---|
| lowest frequency, band 31, code 0 (0 / 105 C) | 2.54 / 2.74 GHz | 2.05 / 2.17 GHz | 3.14 / 3.42 GHz | <= 4.0 GHz (plan 3.8) | tuning bench, CI run of ae9eade (doc/runs/ci.md), schematic |
| highest frequency, band 0, code 1023 (0 / 105 C) | 8.10 / 8.37 GHz | 6.94 / 7.07 GHz | 9.24 / 9.64 GHz | >= 6.0 GHz (plan 6.3) | as above |
| least band overlap (0 / 105 C) | 45.3 / 42.7% | 38.1 / 34.9% | 52.7 / 50.6% | >= 15% (plan 25%) | as above |
| I0 and DAC sources beyond saturation, least (0 / 105 C) | 0.118 / 0.091 V | 0.047 / 0.017 V | 0.188 / 0.165 V | >= 0 (plan) | as above |
| VDD - vr at 6 GHz (0 / 105 C) | 0.259 / 0.279 V | 0.216 / 0.202 V | 0.316 / 0.322 V | >= 0.15 V at ss (plan) | as above |
| clk_out duty, point nearest 5 GHz (0 / 105 C) | 51.5 / 51.0% | 51.0 / 50.7% | 51.3 / 51.3% | 45 to 55% (plan) | as above |
| I0 and DAC moved by vbp's other loads (0 / 105 C) | 0.003 / 0.157 codes | 0.004 / 0.146 | 0.003 / 0.177 | < 1 code (review L2) | as above |
| loop: locked (settling run and transistor run) | 1 | 1 | 1 | 1 | loop bench, CI run of ae9eade (doc/runs/ci.md), schematic |
| static error (settled tail), tail drift | 1.49 ps, -0.66 ps (32 cycles) | 0.63 ps, -0.84 ps (32 cycles) | 0.30 ps, -0.58 ps (32 cycles) | <= 10 ps | settling run, as above |
| delta (UP less DN, tail) | +2.75 ps | +1.21 ps | +0.64 ps | <= 6 ps (plan) | settling run, as above |
| reference spur | -45.6 dBc | -45.7 dBc | -49.8 dBc | <= -35 dBc | settling run (behavioural ring's phase), as above |
| codes in the tail; distance from the DAC's ends | 289; 289 | 348 to 349; 348 | 535; 488 | inside [16, 1007] | settling run, as above |
| behavioural against transistor ring at one code | +0.73 codes | +0.22 codes | -0.47 codes | <= 3 (review L1) | loop bench's open-loop runs, as above |
| TDC's vcm in the loop deck | 0.347 V | 0.349 V | 0.336 V | near VDD/2 (review L6) | loop bench's open-loop run, as above |
| power, all analog blocks, 5 GHz | 1.89 mW | 1.74 mW | 2.05 mW | <= 30 mW (tt) | transistor run, as above |
| model against transistors (agree) | 47.5% (settling run 47.5%, transistor run 12.5%) | 13.7% (settling run 10.0%, transistor run 13.7%) | 49.2% (settling run 49.2%, transistor run 26.5%) | <= 20% | loop bench, CI run of ae9eade, model against schematic; met at ss, not at tt and ff (signoff/pending) |
| bandwidth, every channel, 0 and 105 C | 5.80 to 8.01 MHz | 6.24 to 7.45 MHz | 6.28 to 7.46 MHz | 3 to 15 MHz | model bench, CI run of ae9eade, model (the TDC fitted at the corner) |
| peaking, every channel, 0 and 105 C | 0.33 to 1.26 dB | 0.75 to 1.17 dB | 0.39 to 1.09 dB | <= 2 dB | as above |
| random jitter, 10 kHz to 100 MHz | | 1.13 ps (estimate) | | <= 5 ps (ss); stretch 4 ps | model bench, CI run of ae9eade: an estimate from simulated sensitivities (ISF) and device noise (.noise); 13.9 ps before the bias's and DAC's gate filters (doc/runs/jitter.md) |
| TDC offset (its comparator closing its loop), 3 sigma over 30 seeds | 4.73 ps | 7.32 ps | 3.22 ps | <= 10 ps | offset bench, CI run of ae9eade, schematic |
| PFD and pump's zero; Delta (TDC zero less PFD zero), 3 sigma over the same seeds | 10.6; 12.6 ps | 13.1; 16.7 ps | 10.2; 11.3 ps | Delta <= 6 ps (plan; signoff/pending, pfd-delta) | as above |
| static phase error goal (static error + offset) | 6.22 ps | 7.95 ps | 3.52 ps | <= 10 ps | each corner's sum, CI run of ae9eade; signoff's goal figure is 8.81 ps, the worst static error (tt) plus the worst offset (ss) |
| TDC gain against 1/(2 tau); zero from the PFD's; tau | -5.5%; +0.25 ps; 37.79 ps | -2.6%; +0.08 ps; 50.06 ps | -10.0%; -0.07 ps; 31.01 ps | 25%; 2 ps (review R1); tau 30 to 50 ps (plan; signoff/pending, tdc-tau-corners) | bench tdc with the real divider (`make tdc`'s commands) at 24f24e9 (doc/runs/tdc.md), schematic |
| TDC gain against 1/(2 tau); zero from the PFD's, the model's fit (0 / 105 C) | -6.8 / -4.0%; -0.33 / +0.38 ps | -5.2 / -2.7%; -0.90 / -0.51 ps | -10.2 / -6.3%; -0.03 / -0.31 ps | 25%; 2 ps (review L6) | model bench's fit of the TDC (div from a source with the divider's high time), CI run of ae9eade, schematic |
| tau | 38.0 ps | 50.3 ps | 31.0 ps | 40 ps +-25% (plan) | the loop bench's fit of the TDC at the corner, CI run of ae9eade, schematic |
| I0, 3-sigma spread over 30 seeds of threshold mismatch | 5.5% | 4.1% | 6.4% | <= 10% (row match_i0) | match bench, CI run of ae9eade (doc/runs/match.md), schematic |
| pump's Ip at kp = 10, 3-sigma spread | 3.7% | 2.8% | 4.3% | <= 10% (row match_ip) | as above |
| pump's UP less DN with both switches on, mean plus 3 sigma | 2.7% of Ip | 2.1% | 3.1% | <= 5% (row match_updn) | as above |
| DAC's DNL at the worst major transition, mean plus 3 sigma | 1.79 LSB | 1.39 LSB | 2.01 LSB | <= 4 LSB (row match_dnl) | as above |
| DAC's span, 3-sigma spread | 7.3% | 5.5% | 8.7% | (range at the extremes) | as above |
| TDC comparator's offset, mean plus 3 sigma | 34.4 mV | 34.5 mV | 35.1 mV | (in the TDC offset above) | as above |
| the loop at the worst DAC seed's step: static error; idle tone at fref/2 | +0.00 ps; -47.9 dBc | +0.00 ps; -49.3 dBc | +0.00 ps; -49.0 dBc | (review M2) | make dac-worst on the CI run's figures (doc/runs/dac-worst.md), model with the seed's measured steps |
| range at I0's 3-sigma extremes: fmax and overlap at ss 0 C; fmin and overlap at ff 105 C | | 6.72 GHz, 38.4% | 3.52 GHz, 50.4% | >= 6.0 GHz; <= 4.0 GHz; >= 15% | make range-extremes on the tuning runs of 9450461 (iref scaled by I0's 3-sigma share, doc/runs/match-bias.md), schematic |
| divider: every ratio N = 16 to 24 counts right | yes (0, 25, 105 C) | yes (0, 105 C, to 7 GHz) | yes (0, 105 C) | every ratio (review L9) | make channels, 63 of 63 runs, doc/runs/channels.md, schematic |
| loop's transistor deck (loop open) at every ratio N = 16 to 24 | 9 of 9 right | 9 of 9 right | 9 of 9 right | every ratio (review L9) | make loop-ratios by hand at 6468719 (doc/runs/channels.md), schematic |
| logic bench: failures; calibration-failure case flagged | 0; 1 | | | 0; 1 | logic bench (Verilator), CI run of ae9eade |
| PFD's reset pulse at e = 0 | 18.2 ps | 23.4 ps | 14.6 ps | <= 20 ps (plan; signoff/pending, crossings-pfd-reset) | bench pfd_pump of bench/sweeps.toml at b22f7a7 (doc/runs/crossings.md), schematic |
| the corners' crossings (ss 0 C; ff 105 C 0.665 V; ss with passives at 0.85; ff at 1.15), each block's shortest bench | | | | every row and budget | make crossings at b22f7a7 (doc/runs/crossings.md), schematic: range, divider, TDC and the matching rows met at all four; the PFD's reset pulse 21.7 and 22.8 ps at ss 0 C and ss with passives at 0.85, the pump's UP/DN 5.57% at vr 0.55 V at ff 105 C 0.665 V (signoff/pending) |
| bias's start: I0 + DAC within one DAC step after a 100 ns ramp of VDD and iref (0 / 105 C) | 27.2 / 26.0 us | 35.9 / 34.4 us | 19.6 / 18.8 us | the start wait, 65.5 us (TWAIT) | make bias-start by hand (doc/runs/bias-start.md), schematic |
| reset test: unknown output bits | 0 | | | 0 | reset bench (Icarus), CI run of ae9eade |
| CPU of one CI run, all benches | 8,360 s (2.32 h) summed over 20 bench runs, 32 min 6 s wall on 6 cores (ae9eade); on 2 cores 9,442 s, 79 min 28 s (b431d23, `make test` at `-j 3`) | | | 3 h (review L7); CI inside 120 minutes on 2 cores | CI runs of ae9eade (6 cores) and b431d23 (2 cores), doc/runs/ci.md |

Not built yet, so not in the table: the temperature ramp, the spectrum monitor, the logic's flow
(route and slack), the doubled wire loads (signoff/pending).

Plots: doc/plots/tuning.png (tuning curves, tt, 0 C), doc/plots/lock_tt.png (the loop bench's
settling run at tt), doc/plots/agree_tt.png (the model against both runs at tt),
doc/plots/model_transfer_tt.png (the model's closed-loop transfer, tt) and
doc/plots/phase_noise_ss.png (phase noise by source, the jitter budget at ss: an estimate) are
drawn by `make plots` from the CI run of ae9eade, whose figures are the table's;
doc/plots/tdc_transfer.png (the TDC's density against edge difference, three corners) is drawn
from bench tdc's runs at 24f24e9 (doc/runs/tdc.md). Each image's caption names its run, commit and
corner, and says whether it shows the model or the schematic.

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
                 # (tests/run.py), then `signoff run signoff/inudriftlock.toml`, whole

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
`make jitter-budget` (the jitter budget with its own fits at ss, a cross-check of the model
bench's estimate), `make plots RUN=...` (the plots of one finished sign-off run, each captioned
with its run, commit and corner), `make wire2` (every bench at every corner with every wire load
doubled, the configuration's variant `-D wires=2x`, and its record doc/runs/wire2.md against the
run RUN), `make datasheet RUN=... WIRE2_RUN=...` (the datasheet's table of rows from both runs),
`make flow` (the logic through the stock OpenROAD flow on ASAP7, flow/idl_ctrl.tcl, results in
build/flow/; then `signoff sim signoff/inudriftlock.toml flow` judges it and
`signoff sim bench/sweeps.toml reset_routed` runs the reset test on its routed netlist) and
`make flow-plot` (the routed layout's picture). Benches that no row reads (tdc, jitter_budget,
channels, pfd_pump, reset_routed) are in bench/sweeps.toml, which includes the sign-off
configuration: CI runs exactly the benches of signoff/inudriftlock.toml. CI does not build the
flow (its cost, signoff/pending), so bench flow fails there and its rows stay open.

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
