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
| 0x04 | OVR | 0 | hold band, code, pen low |
| 0x05, 0x06 | BAND_OVR, DAC_OVR | 16, 512 | the held band and code |
| 0x07 | WEXP | 13 | search window 2^WEXP reference cycles (13 or 14) |
| 0x08 | C0 | 9000 | the ring's base current I0 in DAC steps; bring-up writes the corner's value |
| 0x09 | STATUS | | lock, lol (write 1 to clear), cal_fail, bad_write (write 1 to clear), state |
| 0x0A to 0x0F | BAND, DAC, BSEL, CSTART, COUNT, LDCOUNT | | read-back of the loop and the search |
| 0x20 + b, 0x40 + b | Q_DN[b], Q_UP[b] | 2794, 2918 | the share table, 2^-16 units |
| 0x60 | TWAIT | 16384 | start wait after reset's release, 65.5 us |

Bring-up: hold rst_n until VDD and iref are up, write C0 (and N, KI if not the reset values) while
stopped, then write CTRL = 0b1111 and wait for STATUS bit 0.

## The specification's rows

Every row of the specification with its figure at each corner, with the wire loads as estimated
(1x) and doubled (2x). The rows are judged by `signoff run`, and only SIGNOFF PASS is signed off.
The rows not met and the parts not built yet stand in signoff/pending, each with its reason.

<!-- make datasheet: written by bench/datasheet.py from the runs it names -->
<!-- /make datasheet -->

## Doubled wire loads

FILLED FROM THE RUN OF MAKE WIRE2.

## Mismatch

Each device's threshold offset is drawn from a normal law with sigma = 27 mV / sqrt(nfin x L /
20 nm), a Pelgrom coefficient of 1 mV um on the fin's effective width, over 30 fixed seeds. Every
mirror root, DAC unit, cancelling pair and comparator is sized for that law, and the match bench
(DC and one-evaluation runs) and the offset bench (the TDC's loop closed through its own
comparator) show it over the seeds at every corner.

FILLED FROM THE CI RUN.

## The logic's layout

The logic (idl_ctrl and what it instantiates) goes through the kit's stock OpenROAD flow on ASAP7
by flow/idl_ctrl.tcl (`make flow`): RVT and LVT cells, the slow and fast corners, a 5% derate, 45%
core utilisation. Its clocks are ref_clk at 4.0 ns and div at 1.5 ns (the edge counter during the
band search, up to 9.64 GHz / 16), with the integral filter at 3.6 ns since it runs only in lock.
Each crossing between the two is bounded by a maximum delay of one period of its receiving clock
(doc/runs/flow.md).

FLOW FIGURES.

The flow's cost keeps it out of CI: 7,190 s of CPU up to global routing, most of it the timing
repair of the integral filter's share multiplier and adders in one div cycle. The rows
route_violations, setup_slack and hold_slack therefore stay open (signoff/pending, flow-ci-cost).

## Plots

FILLED.
