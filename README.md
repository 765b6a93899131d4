# InuDriftLock

InuDriftLock is a 4.0 to 6.0 GHz hybrid PLL for the core clock of a many-core accelerator, on the
ASAP7 predictive FinFET kit at 0.7 V (5% either way), 0 to 105 C. A three-stage CMOS ring with a
5-bit switched-capacitor band bank is fed by current into its supply node vr. An analog
proportional path (a PFD whose UP/DN pulses switch a current into vr) and a digital integral path
(a delta-sigma TDC whose bitstream feeds an accumulator that drives a 10-bit current DAC into vr)
hold it at N x 250 MHz, N = 16 to 24. The logic is SystemVerilog, clocked at the reference rate:
a start-up sequencer, a counter band search that records each band's code offset, the integral
filter that hops one band without a glitch near either end of its code, a lock and loss-of-lock
detector and a register block. In the loop's decks the integral filter runs inside ngspice as a
d_cosim block (Verilator).

State: the second loop. Every analog block is a transistor design, with the review of the first
loop (L1 to L9) worked through: the TDC's common mode, the bias's vbp, the range at every corner,
every divider ratio, the loop bench's judge. The logic is built with its self-checking bench and
reset test; the behavioural model (an OpenVAF phase-domain ring and divider in an ngspice loop)
gives bandwidth and peaking at every channel; a jitter budget estimates random jitter. Not built
yet: the temperature ramp, the spectrum monitor, the logic's flow, the doubled wire loads, the
datasheet and the planted faults. signoff/pending lists every open item with its reason.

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
include. Interfaces, signs, idl_ctrl's ports and registers: docs/interfaces.md.

## Results

Sources: "schematic" is transistors with estimated wire loads and no layout (nothing analog is
drawn on ASAP7); "model" is the behavioural loop with its parameters fitted from schematic runs at
the same corner in the same bench run. Corners: tt (0.70 V, 25 C, N = 20), ss (0.665 V, 105 C,
N = 24), ff (0.735 V, 0 C, N = 16); the tuning rows also at 0 and 105 C. Each figure names its run;
the run records are in docs/runs/. "CI run" is `.ci/run` on a clean clone (docs/runs/ci.md).

RESULTS_TABLE

Plots: docs/tuning.png (tuning curves, tt), docs/lock_tt.png (the loop bench's settling run at tt),
docs/model_transfer_tt.png (the model's closed-loop transfer, tt), docs/tdc_transfer.png (the TDC's
density against edge difference, three corners), docs/phase_noise_ss.png (phase noise by source,
the jitter budget at ss: an estimate).

## The loop bench and its two runs

The loop on transistors alone takes far longer than the specification's 30 minutes a corner
(ngspice with ASAP7's BSIM-CMG needs a 2 ps largest step wherever the ring runs: about 76 s of CPU
a reference cycle for the whole idl_pll, docs/runs/loop-tt.md), so the specification's two-run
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
   divider), started in lock from the settled code with div placed 20 ps late: the right count of
   divided edges and a correction of the right sign; power comes from this run.

The loop is designed from measured gains (design review R8): Kc from the ring at its band and
code, Ip from the pump's charge per cycle through the PFD near e = 0, tau from the TDC's delay
path, Ki = 2^-k for zeta >= 1 (model/idl_equations.py).

## Commands

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice
45 with ASAP7's OSDI model, OpenVAF, Verilator, Icarus Verilog and make (and Python's matplotlib
for the plots). Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on signoff/pending.

    make lock    # the main job: builds the logic for d_cosim, runs the loop bench at the typical
                 # corner (build/lock/) and draws its lock transient (docs/lock_tt.png)
    make test    # CI's tests: builds the logic and the model, then `signoff run
                 # signoff/inudriftlock.toml`, whole

`.ci/run` installs what it uses, calls `make test`, and then prints the run's CPU time (each
bench's cpu_seconds summed) and the machine's core count.

Other targets: `make channels` (every divider ratio at every corner on transistors,
docs/runs/channels.md), `make logic-bench`, `make reset-bench`, `make logic-synth` (Yosys, no
latches), `make cosim-ctrl` (idl_ctrl as a d_cosim block), `make vco` (the model's OSDI library).

## Layout of the repository

analog/ (blocks), bench/ (benches: tune, tdc, offset, channels, logic, reset, the loop's deck
builders, the pump's fits, the jitter budget's decks), rtl/ and tb/ (SystemVerilog), model/ (the
command benches' entry idl_model.py, the Verilog-A ring and divider, the behavioural loop deck, the
model bench, the loop's equations, the jitter budget, behavioural stand-ins), signoff/
(configuration, the locked limits copy, the open items), docs/ (interfaces, review table, notes on
design failures, run records, plots).
