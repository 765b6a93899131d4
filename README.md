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

"CI run": `.ci/run` (`signoff run signoff/inudriftlock.toml`, whole) on a clean clone of commit
95bf19c with an empty HOME, 2026-12-20: the tuning bench at every corner at 0 and 105 C, the loop
bench at every corner. It ended SIGNOFF FAIL, on three items: fmin at ff and ref_spur, then not
yet on signoff/pending (they are now), and lock_tt, whose transistor run started off frequency (the
bench's start code is changed since, and the changed run was checked by hand, below). The loop
bench's two runs are described below; "settling run" and "transistor run" name them. Plots:
docs/tuning.png (tuning curves, tuning bench at tt, 25 C) and docs/lock_tt.png (the CI run's
settling run at tt).

| figure | value | limit | run, source |
|---|---|---|---|
| locked (tt) | 1: the settling run locked, and the transistor run counted right with a correction of the right sign (below) | 1 | loop bench, both runs (transistors; the settling run's ring and divider behavioural); the transistor run as the bench now makes it, run by hand through its functions from the CI run's fit and settled code |
| lowest frequency, band 31, code 0 | 2.91 GHz (0 C), 3.17 GHz (105 C) at tt; 2.29 / 2.45 GHz at ss; 3.69 / 4.06 GHz at ff (105 C misses) | <= 4.0 GHz | tuning bench, CI run, schematic |
| highest frequency, band 0, code 1023 | 7.36 / 7.78 GHz at tt; 6.10 / 6.33 GHz at ss; 8.74 / 9.30 GHz at ff | >= 6.0 GHz | tuning bench, CI run, schematic |
| least band overlap | 43.8% tt, 35.3% ss, 51.7% ff | >= 15% | tuning bench, CI run, schematic |
| vr and VDD - vr at 6 GHz | 0.428 V and 0.272 V (tt, 0 C); 0.445 V and 0.221 V (ss, 105 C) | VDD - vr >= 0.15 V (plan) | tuning bench, CI run, schematic |
| I0 and DAC sources' margin beyond saturation | 0.085 V (tt, 0 C); -0.016 V (ss, 105 C: not met) | >= 0 (plan) | tuning bench, CI run, schematic |
| clk_out duty | 50.6% (tt), 50.3% (ss), 50.9% (ff) | 45 to 55% (plan) | tuning bench, CI run, schematic |
| Kc at the 5 GHz band (band 10, code 366) | 1.93 MHz/uA | | loop bench's fit at tt, CI run, schematic |
| DAC step | 193 nA (0.37 MHz at 5 GHz) | <= 1 MHz (plan) | loop bench's fit at tt, CI run, schematic |
| pump Ip (kp = 1): DC / small-signal slope | 173 / 369 uA | | loop bench's fit at tt, CI run, schematic |
| tau | 38.3 ps | 40 ps +-25% (plan) | loop bench's fit at tt, CI run, schematic |
| bp, Ki, zeta, bandwidth, peaking (equations) | 0.143, 2^-1, 1.14, 7.2 MHz, 1.1 dB | | loop bench's design step at tt, from the measured Kc, Ip and tau (equations, not a simulation) |
| settling: from +13.4 ps (e0 stated +10 ps) | locked, within 5 ps of its tail's mean from cycle 48 on | | settling run at tt, CI run |
| static error (mean e, last 16 of 64 cycles) | 13.8 ps, still moving (7.1 ps across those 16 cycles): not settled, not met | <= 10 ps | settling run at tt, CI run |
| delta (UP less DN pulse width, last 16 cycles) | -9.7 ps (with the tail above) | <= 6 ps (plan) | settling run at tt, CI run |
| reference spur | -48.7 dBc (tt); -30.6 dBc at ss, unlocked | <= -35 dBc | settling run, CI run (behavioural ring's phase) |
| power, all analog blocks, 5 GHz | 1.60 mW (1.61 mW in the CI run's transistor run from code 311) | <= 30 mW | transistor run at tt, by hand as above |
| transistor run: count and correction | 10 divided edges in 10 cycles; from code 383 (the ring's own open-loop frequency moved the settled 311 by +26.9 MHz), e from +21.6 ps to -8.6 ps, UP outweighing DN by 71 ps over the first three cycles | right count, right sign | transistor run at tt, by hand as above, 916 s for the open-loop runs and the 12 cycles, 24,175 time points |
| loop bench's own time at tt | 3,771 s in the CI run (settling run 2,443 s, 130,948 time points; transistor run 563 s, 24,190 points), on a machine running eight more benches; the open-loop transistor run added since costs about 3 minutes more | | CI run |
| TDC gain and zero, div from a pulse | 0.01095/ps (-12% of 1/(2 tau)), +1.53 ps | 25%, 2 ps (review R1) | by hand, docs/runs/tdc.md, schematic; with the real divider: not run to its end (open) |
| PFD reset pulse, pump UP/DN mismatch | 18.2 ps, 0.62% | <= 20 ps, <= 5% (plan) | pump bench by hand, docs/runs/pfd-pump-tt.md, schematic |
| divider: N = 16, 20, 24 at 5.0 and 6.3 GHz (tt), 7 GHz (ss) | counts right; div high >= 1.15 ns | >= 300 ps (plan) | divider deck by hand, docs/runs/divider-tt.md, schematic |

Random jitter and phase noise are not estimated yet (the model's jitter budget is not built).

## The loop bench and its two runs

The loop on transistors alone takes far longer than the specification's 30 minutes a corner:
ngspice with ASAP7's BSIM-CMG needs a largest step of 2 ps (docs/notes/loop-time-step.md), and the
whole idl_pll advanced about 5 ns of loop time a minute on one core (a transistor run by hand: 48 ns
in 555 s, docs/runs/swaps.md), so even the settling run's 256 ns would take about 50 minutes on
transistors alone, and settling the integral path fully (over 500 ns) over 100. So the
specification's two-run form serves, and `locked` is 1 only when both runs pass:

1. the settling run: every block as transistors except the ring, its buffer and the divider,
   which are one behavioural block (model/beh/idl_vcodiv_beh.sp) fitted at the corner from the
   tuning bench's own simulations (band and code nearest N x 250 MHz, Kc, the ring's load on vr),
   from the fitted band and a preset code (refined from the ring's frequency measured in the same
   deck with the loop open) with a stated initial phase error of +10 ps, for 64 reference cycles;
   static error, delta and spur come from its last 16 cycles;
2. ten reference cycles on transistors alone (the whole idl_pll, its divided clock from the real
   divider), started in lock: from the settled code, moved by the transistor ring's own frequency
   measured in the same deck with the loop open (3.5 cycles), with div placed 20 ps late; it must
   show the right count of divided edges and a correction of the right sign (UP outweighs DN while
   div is late, and |e| shrinks); power comes from this run.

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
