# InuDriftLock

InuDriftLock is a 4.0 to 6.0 GHz hybrid PLL for the core clock of a many-core accelerator, on the
ASAP7 predictive FinFET kit at 0.7 V (5% either way), 0 to 105 C. A three-stage CMOS ring with a
5-bit switched-capacitor band bank is fed by current into its supply node vr. An analog
proportional path (a PFD whose UP/DN pulses switch a current into vr) and a digital integral path
(a delta-sigma TDC whose bitstream feeds an accumulator that drives a 10-bit current DAC into vr)
hold it at N x 250 MHz, N = 16 to 24. The logic is SystemVerilog, clocked at the reference rate;
in the loop's decks it runs inside ngspice as a d_cosim block (Verilator).

This is the first loop: every analog block is a first-cut transistor design, working at the
typical corner. The logic (band search and hops, lock detection, registers), the model, the other
corners, the spectrum monitor and the flow are not built yet; signoff/pending lists every one.

## Block diagram

```
 ref 250 MHz --+--> idl_pfd --up/dnb--> idl_pump ---- Ip pulses ---------------+
               |     (pen)               (kp1:0)                                v
               +--> idl_tdc --tdc_bit--> [rtl: idl_integral] --d9:0--> idl_dac --> vr
               |     tau, 3 x idl_mux2,   (d_cosim in the decks)               ^     |
               |     idl_tdc_gate,                              idl_bias --I0--+     v
               |     idl_tdc_cp,                                 (iref)          idl_ring (b4:0)
               |     idl_strongarm                                                   | o3
               |                                                                 idl_buf --> clk_out
               +------------------------------ div <-- idl_divider (p3:0) <-- odiv
                                                    (idl_div23_tspc + 3 x idl_div23)
```

`analog/` holds one leaf block a file (the thirteen cells of the sign-off configuration);
`analog/idl_tdc.sp`, `analog/idl_divider.sp` and `analog/idl_pll.sp` are parents that decks
include. Interfaces, signs and the first-cut operating point: docs/interfaces.md.

## Results

All figures are from the schematic (transistors, no layout: nothing analog is drawn on ASAP7),
typical corner (tt, 0.70 V, 25 C, N = 20, 5 GHz) unless the row says otherwise. Each names the run
that made it; the run records are in docs/runs/.

RESULTS_TABLE

Random jitter and phase noise are not estimated yet (the model's jitter budget is not built).

## The loop bench and its two runs

The loop on transistors alone takes far longer than the specification's 30 minutes a corner:
ngspice with ASAP7's BSIM-CMG needs a largest step of 2 ps (docs/notes/loop-time-step.md), and the
whole idl_pll advances about LOOP_RATE ns of loop time a minute on one core (the transistor run's
own time, below), so the settling run's SETTLE_NS ns would take about FULL_MIN minutes. So the
specification's two-run form serves, and `locked` is 1 only when both runs pass:

1. the settling run: every block as transistors except the ring, its buffer and the divider,
   which are one behavioural block (model/beh/idl_vcodiv_beh.sp) fitted at the corner from the
   tuning bench's own simulations (band and code nearest N x 250 MHz, Kc, the ring's load on vr),
   from the fitted band and a preset code (refined from the ring's frequency measured in the same
   deck with the loop open) with a stated initial phase error of +10 ps, for 64 reference cycles;
   static error, delta and spur come from its last 16 cycles;
2. ten reference cycles on transistors alone (the whole idl_pll, its divided clock from the real
   divider), started in lock from the settled code with div 20 ps late: the right count of divided
   edges and a correction of the right sign; power comes from this run.

The loop is designed from measured gains (design review R8): Kc from the ring at its band and
code, Ip from the pump's charge per cycle through the PFD near e = 0 (about 2.8 times its DC
current), tau from the TDC's delay path, Ki = 2^-k for zeta >= 1 (model/idl_equations.py).

## Commands

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice
45 with ASAP7's OSDI model, Verilator and make. Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending.

    make lock    # the main job: builds the logic for d_cosim, runs the loop bench at the typical
                 # corner (build/lock/) and draws its lock transient (docs/lock_tt.png)
    make test    # CI's tests: builds the logic, then `signoff run signoff/inudriftlock.toml`, whole

`.ci/run` installs what it uses and calls `make test`.

## Layout of the repository

analog/ (blocks), bench/ (benches: tune, tdc, the pump and divider decks), rtl/ and tb/
(SystemVerilog), model/ (the loop bench script, the loop's equations, behavioural stand-ins),
signoff/ (configuration, the locked limits copy, the open items), docs/ (interfaces, review table,
notes on design failures, run records, plots), tests/ (cases and faults, none yet).
