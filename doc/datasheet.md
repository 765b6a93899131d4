# InuDriftLock datasheet

InuDriftLock is a 4.0 to 6.0 GHz hybrid PLL for the core clock of a many-core accelerator, on the
ASAP7 predictive FinFET kit at 0.7 V (5% either way), 0 to 105 C. A 250 MHz reference and integer
ratios N = 16 to 24 give 4.0 to 6.0 GHz in 250 MHz steps. The oscillator is a three-stage CMOS
inverter ring fed by current into its supply node vr, with a 5-bit switched-capacitor band bank.
Two paths hold it at N x 250 MHz:
- the proportional path is analog: a PFD whose UP/DN pulses switch the pump's current Ip into vr;
- the integral path is digital: a delta-sigma TDC whose bit density is proportional to the phase
  error within +-tau feeds an accumulator, which drives a 10-bit binary-weighted current DAC into vr.

The logic (SystemVerilog, on the reference clock) searches the band at start-up and records each
band's code offset. As the die heats and cools, it hops one band without a glitch whenever the
integral code nears either end, loading the recorded offset. It also holds the lock and
loss-of-lock detector and the register block.

This is a pre-layout design. Nothing analog is drawn on ASAP7: every analog figure comes from
the schematic (transistors with junction areas and an estimated wire load of 0.15 fF on every
local net) or from the behavioural model fitted to schematic runs at the same corner. We show
how each margin moves when every wire load doubles. The logic is the one block taken through a
layout, by the kit's stock OpenROAD flow.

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

## Operating conditions

| corner | process | VDD | temperature | passives | channel of the loop's transistor run |
|---|---|---|---|---|---|
| tt | typical | 0.70 V | 25 C | nominal | N = 20 (5 GHz) |
| ss | slow | 0.665 V | 105 C | +15% | N = 24 (6 GHz) |
| ff | fast | 0.735 V | 0 C | -15% | N = 16 (4 GHz) |

The tuning rows are also run at both ends of temperature (0 and 105 C) at each corner, and the
model rows at every channel and both ends of temperature. Resistors and capacitors are ideal
(ASAP7 has none) with the 15% spread of the corners.

## Ports

The analog IP (analog/idl_pll.sp) and the logic (rtl/idl_ctrl.sv) are joined by the buses below.
Block-level ports, signs and codes are in doc/interfaces.md.

| pin | block | dir | meaning |
|---|---|---|---|
| VDD, VSS | idl_pll | supply | 0.70 V +-5% |
| ref | idl_pll, idl_ctrl (ref_clk) | in | 250 MHz reference |
| iref | idl_pll | in | 10 uA bias current, sourced from VDD into the pin |
| clk_out | idl_pll | out | 4.0 to 6.0 GHz, drives the clock tree's root (BUFx12f_ASAP7_75t_R and 5 fF) |
| div | idl_pll to idl_ctrl | out | the divided clock, one rising edge a reference cycle in lock |
| tdc_bit | idl_pll to idl_ctrl | out | the TDC's bit, 1 asks for a faster ring |
| b4..b0 | idl_ctrl to idl_pll | in | band code; larger is a slower ring |
| d9..d0 | idl_ctrl to idl_pll | in | integral code; larger is a faster ring |
| p3..p0 | idl_ctrl to idl_pll | in | divider setting, N = 16 + p |
| kp1, kp0 | idl_ctrl to idl_pll | in | pump current select |
| pen | idl_ctrl to idl_pll | in | PFD enable; the PFD is held in reset while it is low |
| rst_n | idl_ctrl | in | asynchronous reset, active low; held low until VDD and iref are up |
| reg_we, reg_addr[7:0], reg_wdata[15:0], reg_rdata[15:0] | idl_ctrl | in, out | register bus on ref |
| lock, lol, cal_fail | idl_ctrl | out | status (lol sticky) |

## Modes

The sequencer (STATUS[6:4]) steps through these states:

| state | pen | band and code | what happens |
|---|---|---|---|
| IDLE (0) | low | band 16, code 512 | after reset and while CTRL.run is 0 |
| WAIT (5) | low | as IDLE | a start sooner than TWAIT cycles after reset's release waits for the bias's gate filters |
| SEARCH (1) | low | the search's | binary band search by counting div edges over 2^WEXP reference cycles, then each band within reach counted at two codes for its share of the ring current |
| ACQ (2) | high | the integral filter's | the loop runs; two good lock windows give LOCK, 64 wrong counts in a row a new SEARCH |
| LOCK (3) | high | the integral filter's | lock high; a wrong count sets lol and calibrates again from SEARCH |
| CALFAIL (4) | low | as IDLE | no band brackets N x 250 MHz; cal_fail high |

In ACQ and LOCK the integral filter hops one band when the code comes within 5% of the span of
either end (CTRL.hop_en), loading the share of the boundary scaled to the ring current. After each
hop it rewrites that share from the settled code. A stop (CTRL.run = 0) returns to IDLE from any
state. The overrides (OVR) hold the band, the code or pen for bring-up. While one is set the
filter's drift rate is held at 0 and no hop rewrites a share. Note that the filter still hops
behind a held band or code (signoff/pending, ovr-hops).

## Registers

Bus on ref: a write takes effect on the ref edge with reg_we high, and reg_rdata holds the register
addressed at the previous edge. N, KI, WEXP, C0 and TWAIT are taken only while stopped (IDLE or
CALFAIL). A write while the loop runs, or a value out of range, is refused and sets STATUS bit 3.

| address | register | reset | use |
|---|---|---|---|
| 0x00 | CTRL | 0b1110 | run, hop_en, gear_en (2 Ki for 256 div edges after a hop), rate_en (drift-rate path) |
| 0x01 | N | 20 | ratio, 16 to 24 |
| 0x02 | KI | 32 | Ki x 64, a power of two from 1 to 64 |
| 0x03 | KP | 1 | pump current select |
| 0x04 | OVR | 0 | hold band, code, pen low; while set, no band hop and no share rewritten, and the loop goes on from the held band and code at the release |
| 0x05, 0x06 | BAND_OVR, DAC_OVR | 16, 512 | the held band and code |
| 0x07 | WEXP | 13 | search window 2^WEXP reference cycles (13 or 14) |
| 0x08 | C0 | 9000 | the ring's base current I0 in DAC steps, 1 to 32,767; bring-up writes the corner's value |
| 0x09 | STATUS | | lock, lol (write 1 to clear), cal_fail, bad_write (write 1 to clear), state, out of range (bit 7, write 1 to clear) |
| 0x0A to 0x0F | BAND, DAC, BSEL, CSTART, COUNT, LDCOUNT | | read-back of the loop and the search |
| 0x20 + b, 0x40 + b | Q_DN[b], Q_UP[b] | 2794, 2918 | the share table, b = 0 to 30, 13 bits of 2^-16; filled 64 cycles after reset; a share reads three edges after its address |
| 0x60 | TWAIT | 16384 | start wait after reset's release, 65.5 us |

Bring-up: hold rst_n until VDD and iref are up, write C0 (and N, KI if not the reset values) while
stopped, then write CTRL = 0b1111 and wait for STATUS bit 0.

lol rises on a wrong count of div edges once lock has been held, whatever the lock bit is by then.
A ring that runs out of tuning range pins the integral code at its end in the end band: STATUS bit
7 rises, no band hop follows, the loop slips, lol starts a new search, and a search that chooses
that end band again ends in cal_fail.

## The specification's rows

Every row of the specification with its figure at each corner, with the wire loads as estimated
(1x) and doubled (2x). The rows are judged by `signoff run`, and only SIGNOFF PASS is signed off.
The rows not met and the parts not built yet stand in signoff/pending, each with its reason.

<!-- make datasheet: written by bench/datasheet.py from the runs it names -->

Generated by bench/datasheet.py (make datasheet) from the sign-off run of commit 2f1c08e started 2026-12-22 06:09 UTC (1x, wire loads as estimated) and the run of make wire2 at commit dbf7c5c started 2026-12-22 05:42 UTC (2x, every wire load doubled). Each cell is the figure nearest the limit at that corner, 1x / 2x; the margin is the distance to the limit, positive when met. A row's corners are those it names; stretch rows gate nothing.

| row | source | limit | tt | ss | ff | least margin 1x / 2x |
|---|---|---|---|---|---|---|
| fmin | schematic | <= 4 GHz | 2.74 / 2.74 | 2.171 / 2.171 | 3.422 / 3.422 | 0.5782 / 0.5784 |
| fmax | schematic | >= 6 GHz | 8.1 / 8.068 | 6.941 / 6.91 | 9.243 / 9.211 | 0.941 / 0.9104 |
| band_overlap | schematic | >= 15 % | 42.74 / 43.9 | 34.92 / 36.08 | 50.55 / 51.34 | 19.92 / 21.08 |
| static_error | schematic, loop bench | <= 10 ps | 0.1863 / 0.08955 | 0.5486 / 1.081 | 0.7833 / 0.4667 | 9.217 / 8.919 |
| offset_3sigma | schematic, 30 seeds | <= 10 ps | 3.035 / 4.064 | 4.781 / 6.403 | 2.218 / 2.927 | 5.219 / 3.597 |
| ref_spur | schematic, loop bench | <= -35 dBc | -47.98 / -48.52 | -45.77 / -45.95 | -52.1 / -49.99 | 10.77 / 10.95 |
| power | schematic, loop bench | <= 30 mW | 1.891 / 1.899 |  |  | 28.11 / 28.1 |
| lock_tt | schematic, loop bench | >= 1 | 1 / 1 |  |  | 0 / 0 |
| lock | schematic, loop bench | >= 1 | 1 / 1 | 1 / 1 | 1 / 1 | 0 / 0 |
| agree | model against schematic | <= 20 % | 44.96 / 46.04 | 15.4 / 18.5 | 49.77 / 47.15 | -29.77 / -27.15 |
| bandwidth | model | >= 3, <= 15 MHz | 5.704 / 6.681 | 6.328 / 6.403 | 6.343 / 5.882 | 2.704 / 2.882 |
| peaking | model | <= 2 dB | 1.239 / 1.119 | 1.154 / 1.322 | 0.9255 / 1.176 | 0.7605 / 0.6783 |
| jitter | model | <= 5 ps |  | 1.125 / 1.254 |  | 3.875 / 3.746 |
| jitter_stretch (stretch) | model | <= 4 ps |  | 1.125 / 1.254 |  | 2.875 / 2.746 |
| logic_bench | RTL, Verilator | <= 0 | 0 / 0 |  |  | 0 / 0 |
| logic_calfail | RTL, Verilator | >= 1 | 1 / 1 |  |  | 0 / 0 |
| reset_unknowns | RTL, Icarus | <= 0 | 0 / 0 |  |  | 0 / 0 |
| match_i0 | schematic, 30 seeds | <= 10 % | 5.53 / 5.53 | 4.09 / 4.09 | 6.44 / 6.44 | 3.56 / 3.56 |
| match_ip | schematic, 30 seeds | <= 10 % | 3.67 / 3.67 | 2.78 / 2.78 | 4.29 / 4.29 | 5.71 / 5.71 |
| match_updn | schematic, 30 seeds | <= 5 % of Ip | 2.67 / 2.67 | 2.05 / 2.05 | 3.13 / 3.13 | 1.87 / 1.87 |
| match_dnl | schematic, 30 seeds | <= 4 LSB | 1.792 / 1.792 | 1.386 / 1.386 | 2.005 / 2.005 | 1.995 / 1.995 |
| static_phase_error_ps | goal: spec.static_error + spec.offset_3sigma | <= 10 | 5.564 / 7.484 |  |  | 4.436 / 2.516 |
| ramp_slips | model | <= 0 | not measured in these runs (signoff/pending) | | | |
| ramp_error | model | <= 50 ps | not measured in these runs (signoff/pending) | | | |
| ramp10_slips (stretch) | model | <= 0 | not measured in these runs (signoff/pending) | | | |
| ramp10_error (stretch) | model | <= 50 ps | not measured in these runs (signoff/pending) | | | |
| monitor_bins | model | >= 2 | not measured in these runs (signoff/pending) | | | |
| monitor_error | model | <= 3 dB | not measured in these runs (signoff/pending) | | | |
| route_violations | routed layout, OpenROAD | <= 0 | not measured in these runs (signoff/pending) | | | |
| setup_slack | routed layout, OpenROAD | >= 0 ns | not measured in these runs (signoff/pending) | | | |
| hold_slack | routed layout, OpenROAD | >= 0 ns | not measured in these runs (signoff/pending) | | | |
<!-- /make datasheet -->

## Doubled wire loads

On ASAP7 nothing analog is drawn, so the layout's effect is studied by doubling the wire load of
every local net, in every block and in every deck a bench writes (the configuration's variant
`-D wires=2x`, `make wire2`). Every row measured there is met at 2x as at 1x, but agree, which
misses at tt and ff at both loads (signoff/pending). The loop locks at every corner with doubled
loads. The record with every row's figure and margin at both loads is doc/runs/wire2.md. What
moves most:
- agree at ss: 15.4% to 18.5% (margin 4.6 to 1.5 points), the model's fit against the slower edges;
- the TDC's 3-sigma offset: 3.04 / 4.78 / 2.22 ps to 4.06 / 6.40 / 2.93 ps at tt / ss / ff, since
  its timing path's delays grow with the wire load, and the goal static_phase_error_ps with it,
  5.56 to 7.48 ps;
- peaking at ss, at most 1.15 dB to 1.32 dB, and bandwidth at ff, at least 6.34 to 5.88 MHz;
- jitter at ss, 1.13 to 1.25 ps (an estimate from sensitivities and device noise);
- range and overlap hardly: fmax falls 0.3 to 0.4%, and the least overlap rises from 34.9% to 36.1%.

The first run of the study missed the offset row at ss (10.65 ps with the timing path at its first
size), which the timing path's sizing for the threshold law mended (doc/notes/tdc-gate-wire2.md).
Its transistor run at tt also stopped in ngspice, mended by the integration method
(doc/notes/loop-tt-trans-timestep.md).

## Mismatch

Each device's threshold offset is drawn from a normal law with sigma = 27 mV / sqrt(nfin x L /
20 nm), a Pelgrom coefficient of 1 mV um on the fin's effective width, over 30 fixed seeds (numpy's
default_rng of 20261221 + k for the match bench, 20261220 + k for the offset bench, k = 1 to 30).
Every mirror root, DAC unit, cancelling pair and comparator is sized for that law. The match bench
(operating points and one-evaluation transients) and the offset bench (the TDC's loop closed
through its own comparator, and the PFD with its pump under the same draws) show it at every
corner. Figures are |mean| + 3 sigma unless said otherwise (CI run of 2f1c08e, schematic).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| I0, 3-sigma spread | 5.53% | 4.09% | 6.44% | 10% (match_i0) |
| pump's Ip at kp = 10, 3-sigma spread | 3.67% | 2.78% | 4.29% | 10% (match_ip) |
| pump's UP less DN with both switches on | 2.67% of Ip | 2.05% | 3.13% | 5% (match_updn) |
| DAC's DNL at the worst major transition | 1.79 LSB | 1.39 LSB | 2.01 LSB | 4 LSB (match_dnl) |
| DAC's span, 3-sigma spread | 7.34% | 5.49% | 8.67% | |
| DAC steps backwards (of 270 seed-transitions) | 1 | 0 | 1 | |
| TDC comparator's offset | 34.4 mV | 34.5 mV | 35.1 mV | (in the TDC offset) |
| TDC offset with its comparator in its loop | 3.04 ps | 4.78 ps | 2.22 ps | 10 ps (offset_3sigma) |
| PFD and pump's zero | 10.6 ps | 13.1 ps | 10.2 ps | |
| Delta, TDC zero less PFD zero | 11.8 ps | 15.1 ps | 11.0 ps | 6 ps (the plan's budget; signoff/pending, pfd-delta) |

In lock the integral path holds the TDC's zero, so only the TDC's offset enters the static error.
Delta is the PFD's distance from it, which the DAC absorbs as a steady current and which sets the
reference spur: 20 log10(bp fv Delta) is about -39 dBc at ss with Delta at its 3-sigma value (bp
0.13, fv 6 GHz; an estimate), inside -35 dBc.

## The logic's layout

The logic (idl_ctrl and what it instantiates) goes through the kit's stock OpenROAD flow on ASAP7
by flow/idl_ctrl.tcl (`make flow`, which CI builds beside its sign-off run): RVT and LVT cells,
the share table in the kit's fakeram7_64x21 macro, the slow and fast corners, a 5% derate, 65%
core utilisation, one thread but in global and detailed routing, which take every core. Its
clocks are ref_clk at 4.0 ns and div at 1.5 ns (the edge counter during the band search, up to
9.64 GHz / 16), with the integral filter at 3.6 ns since it runs only in lock. Every path between the two clocks ends on a synchroniser or is a handshake's
held data, and only those are bounded (doc/runs/flow.md).

In the CI runs of e4e541b (doc/runs/ci.md) the logic is 8,589 cells after synthesis (1,165.1 um2;
25,665 before the review of the third loop), 9,049 cells placed and routed in 1,142.3 um2 with no
router violation. Each corner timed alone on the routed result with its
extracted parasitics: setup +0.242 ns and hold +0.043 ns at slow, setup +0.950 ns and hold
+0.019 ns at fast (the same in the CI run of 2260f3a, with routing on every core). The flow cost
3,681 s of CPU on one thread, 2,068 s of it detailed routing and 1,025 s the kit's KLayout DRC of
the routed layout (in the CI run of 2260f3a 8,856 s, 6,045 s of it detailed routing on eight
threads of a slower, loaded machine, and 1,433 s the DRC), which finds 5,083 items (5,052 at
5b4ff05, whose items were sorted by kind: about 4,400 inside the
kit's DFFASRHQNx1 flops and tie cells, which break the kit's deck standing alone (`make
drc-cells`), and about 600 others: M1 spacings inside cells beside their neighbours, the
routing's M4 spacings and the grid's two-row V4 arrays). One tie
serves 16 inputs, and the grid's via stacks are drawn to the deck, which took the count from
13,200 (doc/runs/flow.md, Attempts at the kit's DRC; signoff/pending). The routed block is
doc/plots/flow_layout.png (the same run).

## Further figures

From the CI run of 2f1c08e (doc/runs/ci.md) unless the run is named. "Schematic" is transistors with
estimated wire loads, "model" the behavioural loop fitted to schematic runs at the same corner.

| figure | tt | ss | ff | target | run, source |
|---|---|---|---|---|---|
| I0 and DAC sources beyond saturation, least (0 / 105 C) | 0.118 / 0.091 V | 0.047 / 0.017 V | 0.188 / 0.165 V | >= 0 (plan) | tuning bench, schematic |
| VDD - vr at 6 GHz (0 / 105 C) | 0.259 / 0.279 V | 0.216 / 0.202 V | 0.316 / 0.322 V | >= 0.15 V at ss (plan) | as above |
| clk_out duty nearest 5 GHz (0 / 105 C) | 51.5 / 51.0% | 51.0 / 50.7% | 51.3 / 51.3% | 45 to 55% (plan) | as above |
| static error (settled tail), tail drift over 32 cycles | 0.19 ps, -0.54 ps | 0.55 ps, -0.78 ps | 0.78 ps, -0.43 ps | 10 ps | loop bench's settling run, schematic |
| codes in the tail | 294 | 348 to 349 | 535 | inside [16, 1007] | as above |
| behavioural against transistor ring at one code | +0.68 codes | +0.22 codes | -0.42 codes | 3 codes (review L1) | loop bench's open-loop runs, schematic |
| TDC's vcm in the loop deck | 0.347 V | 0.349 V | 0.336 V | near VDD/2 (review L6) | as above |
| power, all analog blocks, locked | 1.89 mW (5 GHz) | 1.74 mW (6 GHz) | 2.05 mW (4 GHz) | 30 mW at 5 GHz, tt | loop bench's transistor run, schematic |
| agree: settling run; transistor run | 45.0%; 12.7% | 9.2%; 15.4% | 49.8%; 24.1% | 20% | loop bench, model against schematic |
| tau at the gate | 37.1 ps | 46.7 ps | 31.4 ps | 40 ps +-25% (plan; signoff/pending, tdc-tau-corners) | loop bench's fit of the TDC, schematic |
| TDC gain against 1/(2 tau) (0 / 105 C) | -10.7 / -9.7% | -12.7 / -7.4% | -12.4 / -9.7% | 25% (review R1) | model bench's fit of the TDC, schematic |
| static error plus TDC offset, each corner | 3.22 ps | 5.33 ps | 3.00 ps | 10 ps | signoff's goal takes the worst of each, 0.78 + 4.78 = 5.56 ps |
| bandwidth; peaking, every channel at 0 and 105 C | 5.70 to 8.13 MHz; 0.19 to 1.24 dB | 6.33 to 7.50 MHz; 0.57 to 1.15 dB | 6.34 to 7.48 MHz; 0.19 to 0.93 dB | 3 to 15 MHz; 2 dB | model bench, model |
| random jitter, 10 kHz to 100 MHz | | 1.13 ps | | 5 ps | model bench: an estimate from sensitivities (ISF) and device noise (.noise) |
| divider: every ratio N = 16 to 24 counts right | yes | yes | yes | every ratio (review L9) | make channels (doc/runs/channels.md), schematic |
| range at I0's 3-sigma extremes: fmax and overlap at ss 0 C; fmin and overlap at ff 105 C | | 6.72 GHz, 38.4% | 3.52 GHz, 50.4% | 6.0 GHz; 4.0 GHz; 15% | make range-extremes at 9450461 (doc/runs/match-bias.md), schematic |
| bias's start: I0 and DAC within one DAC step after a 100 ns ramp (0 / 105 C) | 27.2 / 26.0 us | 35.9 / 34.4 us | 19.6 / 18.8 us | the start wait, 65.5 us | make bias-start (doc/runs/bias-start.md), schematic |
| PFD's reset pulse at e = 0 | 18.2 ps | 23.4 ps | 14.6 ps | 20 ps (plan; signoff/pending, crossings-pfd-reset) | bench pfd_pump at b22f7a7 (doc/runs/crossings.md), schematic |
| cold start to lock at N = 16 / 20 / 24: cycles from CTRL's write; shares against the ring's own | 158,346 / 159,370 / 159,370; within 0.99% | 159,882 / 158,602 / 158,346; within 0.95% | 158,602 / 158,858 / 157,578; within 1.24% | | make start at 49f5dcd (doc/runs/start.md), model with the logic in d_cosim |
| 0 to 105 C and back in 100 us: slips; largest phase error | 0; 34.20 ps | 0; 21.10 ps | 0; 38.01 ps | 0; 50 ps (not judged in CI) | make ramp at 49f5dcd (doc/runs/ramp.md), model with the logic in d_cosim |
| the same in 10 us (stretch): slips; largest phase error | 0; 1,229.8 ps | 0; 211.0 ps | 2; 2,299.1 ps | 0; 50 ps (stretch) | as above |
| logic bench: failures; calibration failure flagged | 0; 1 | | | 0; 1 | logic bench (Verilator) |
| reset test: unknown output bits | 0 | | | 0 | reset bench (Icarus), RTL |

The TDC bench's transfer (doc/runs/tdc.md) and the corners' crossings (doc/runs/crossings.md) were
run at 24f24e9 and b22f7a7, with the TDC's timing path at its first size (before 42d0b10).

## Plots

Each image's caption names its run, its commit and its corner, and says whether it shows the model
or the schematic.
- doc/plots/tuning.png: tuning curves, tt, 0 C (schematic).
- doc/plots/lock_tt.png: the loop bench's settling run at tt (schematic, behavioural ring).
- doc/plots/agree_tt.png: the model against both transistor runs at tt.
- doc/plots/model_transfer_tt.png: the model's closed-loop transfer at tt.
- doc/plots/phase_noise_ss.png: phase noise by source at ss, an estimate.
- doc/plots/ramp_tt.png: the ramp at tt with case C3's placed runs (model, make ramp at 49f5dcd).
- doc/plots/tdc_transfer.png: the TDC's density against edge difference at the three corners
  (bench tdc at 24f24e9, the timing path at its first size).
