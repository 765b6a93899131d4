# InuDriftLock: block interfaces and first-cut operating point

The working agreement between the blocks of the first loop. The specification's limits are in the
locked limits file; the plan of record is the architecture document ("Analog blocks", "Loop",
"Budgets"). Where a block's measured number differs from a target here, the block's note in
doc/notes/ and the datasheet give the measured number and the reason.

## Netlist rules (every file in analog/)

- One leaf block a file, `analog/<cell>.sp`, holding `.subckt <cell> <ports>` exactly as below and
  nothing else (no `.include`, no models, no `.param`, no sources). Parents (`idl_tdc.sp`,
  `idl_divider.sp`, `idl_pll.sp`) hold only `X` instances of leaves and their own wire loads; they
  never include the leaves: decks include the leaves (through `$SIGNOFF_NETLIST`) and then parents.
- Devices are BSIM-CMG FinFETs named `N...`: `Nname d g s b nmos_lvt nfin=2 l=20n` (flavours
  nmos_/pmos_ rvt, lvt, slvt; bulk of NMOS on VSS, PMOS on its source rail). `l` is 20n unless a
  comment says why (twice the minimum for flicker noise or matching).
- Every device's size has its reason in a short comment beside it (`$ ...` at the line's end or a
  `*` line above it).
- Every local net (every node inside a subcircuit that is not a port) carries
  `Cw_<net> <net> VSS {cwire*cscale*wires}`. Ideal capacitors are `{C*cscale}` (e.g. `{4f*cscale}`),
  resistors `{R*rscale}`. No ideal source, switch, delay or amplifier inside a block.
- Parameters that decks and signoff define: `vdd`, `cwire` (0.15 fF), `cscale`, `rscale`, `nratio`,
  and `wires`, the multiple of every wire load (1, or 2 in the study of doubled wire loads; signoff's
  header includes bench/wires_1x.sp or bench/wires_2x.sp by the configuration's variable `wires`).

## Ports (as the architecture's table)

| cell | ports |
|---|---|
| idl_ring | vr VSS b0 b1 b2 b3 b4 o1 o2 o3 |
| idl_bias | VDD VSS iref vr vbp vbn |
| idl_dac | VDD VSS vbp vr d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 |
| idl_pfd | VDD VSS ref div pen up dn upb dnb |
| idl_pump | VDD VSS up dnb vbp vbn kp0 kp1 vr |
| idl_tdc_delay | VDD VSS in out |
| idl_mux2 | VDD VSS a b s y |
| idl_tdc_gate | VDD VSS c1a c2a up dn cmpclk |
| idl_tdc_cp | VDD VSS up dn vbp vint vcm |
| idl_strongarm | VDD VSS clk inp inn q qb |
| idl_div23_tspc | VDD VSS ck p modin modout o |
| idl_div23 | VDD VSS ck p modin modout o |
| idl_buf | VDD VSS in out odiv |
| idl_tdc (parent) | VDD VSS ref div vbp vbn bit (vbn unused inside since c12a185: the TDC pump's DN sink takes its gate from vcm) |
| idl_divider (parent) | VDD VSS ck p0 p1 p2 p3 div |
| idl_pll (parent) | VDD VSS ref iref clk_out div tdc_bit pen b0 b1 b2 b3 b4 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 p0 p1 p2 p3 kp0 kp1 |

## Signs and codes

- e = t(div) - t(ref) at the detector; e > 0 means div is late (ring slow).
- PFD: ref earlier gives an UP pulse of width e; the pump then sources Ip into vr (ring faster).
- TDC bit b: 1 asks for a faster ring. With b = 1 ref is delayed by tau (c1a = ref + tau, c2a = div),
  with b = 0 div is (c1a = ref, c2a = div + tau). The integrator takes charge for up = c1a.!c2a and
  removes it for dn = c2a.!c1a, so the next b = (vint > vcm). Then E[2b - 1] = e/tau for |e| < tau.
- Integral code d[9:0]: larger code, more DAC current, faster ring. d_i = 1 turns bit i on.
- Band code b[4:0]: b_i = 1 switches band capacitor i (weight 2^i) onto the ring's nodes, so a
  larger band code is a slower ring.
- Divider: N = 16 + 8 p3 + 4 p2 + 2 p1 + p0 (a chain of four 2/3 cells, the first in TSPC).
- kp[1:0] selects the pump current (00 lowest).

## First-cut operating point (tt, 0.7 V, 25 C, N = 20, 5 GHz)

- Ring supply vr about 0.45 to 0.55 V; VDD - vr >= 0.15 V at the slow corner.
- Ring current I about 2 mA at 5 GHz (base I0 from the bias mirror plus the DAC).
- DAC: LSB about 200 nA (about 0.35 MHz at 5 GHz with alpha = 0.7), full span about 200 uA.
- Pump: Ip = bp * fv / Kc, about 0.15 * I / alpha = 400 uA at N = 20; kp selects about 0.7, 0.85,
  1.0, 1.2 times that.
- TDC: tau = 40 ps; integrator swing <= 150 mV.
- Bias: iref = 10 uA from the bench, sourced from VDD into the iref pin (a real source impedance: a PMOS
  mirror in the bench or a large resistor), into an NMOS diode in idl_bias.

## The logic's top, idl_ctrl (rtl/idl_ctrl.sv)

Synthesisable SystemVerilog ("InuDriftLock: architecture and budgets", section Logic). Two clock
domains: the reference (port `ref_clk`, the block diagram's `ref`, renamed because `ref` is a reserved
word of SystemVerilog) and the divided clock `div`. The integral filter (accumulator, band hop,
drift-rate path), the div edge counter and the receiving ends of the crossings run on div;
everything else runs on ref. Every path between the two goes through two flops (single bits and
toggles) or a toggle handshake whose word holds until it is answered:

| crossing | scheme |
|---|---|
| div edge count into ref | Gray code, two flops |
| tdc_bit into ref (lock detector) | two flops; the filter takes the bit on div's edge |
| CTRL's enables and the lock detector's count_ok into div | two flops each |
| out of range (code at its end in an end band) into ref | two flops |
| configuration into div: Ki, the search's band and code, OVR and the held band and code | one word under a toggle; the filter leaves reset only once the word it starts from is across |
| band and code read back into ref | one word under a toggle, again as soon as each arrives (a few cycles old) |
| the present band's pair into div | shares and hop offsets held by the share link under a four-phase handshake (valid through two flops, answered back through two), worked out again after each hop and each write of the table |
| the measurement after a hop into ref | the filter's toggle, answered when the shares are written; the filter holds the data and its hops until then |

The arithmetic that happens once a hop or once a search runs on one shared unit on ref
(idl_arith, a 32-step divider and 16-step multiplier on one 23-bit adder): the band search's
start code and shares, the hop offsets of the present band (worked out at the thresholds 972 and
51 and held with the pair), and the rewrite's shares. A hop therefore waits until the pair of its
band is there (about 50 reference cycles after a hop) and while a rewrite is handed over
(about 150 cycles); its offset is short by q x (c - threshold), under 0.5 code for a code 10
codes past the threshold. r's rescale at a hop runs on the filter's own measurement adder over
the 13 edges after it.

| port | dir | bits | domain | meaning |
|---|---|---|---|---|
| ref_clk | in | 1 | | the 250 MHz reference (`ref`) |
| div | in | 1 | | the divided clock, one rising edge a reference cycle in lock |
| rst_n | in | 1 | async | reset, active low; asserts at once, releases on the second edge of each domain's clock (idl_rstsync); held low until VDD and iref are up, since the start wait (TWAIT) counts from its release |
| tdc_bit | in | 1 | div | the delta-sigma TDC's bit (1 asks for a faster ring); the integral filter takes it on div's rising edge, the lock detector through two flops on ref |
| reg_we | in | 1 | ref | register write strobe, sampled on ref's rising edge |
| reg_addr | in | 8 | ref | register address |
| reg_wdata | in | 16 | ref | write data |
| reg_rdata | out | 16 | ref | read data: the register at the address of the previous ref edge |
| band | out | 5 | div in loop, ref in search | band code b4..b0 to idl_ring (larger, slower ring) |
| dac | out | 10 | div in loop, ref in search | integral code d9..d0 to idl_dac (larger, faster ring) |
| p | out | 4 | ref | divider setting p3..p0 = N - 16 to idl_divider |
| kp | out | 2 | ref | pump current select kp1, kp0 to idl_pump |
| pen | out | 1 | ref | PFD enable to idl_pfd: high in acquisition and lock unless OVR bit 2 is set; low in the band search (design review R4) and while stopped |
| lock | out | 1 | ref | the sequencer is in LOCK (two good lock windows in a row) |
| lol | out | 1 | ref | loss of lock, sticky until 1 is written to STATUS bit 1: a wrong window count once lock has been held since the loop started, whatever the lock bit is by then |
| cal_fail | out | 1 | ref | no band brackets N*fref, or the search after the loop ran out of range chose that end band again (held until a stop or a new start) |

band and dac come from the band search while it counts and while stopped (ref), from the integral
filter in acquisition and lock (div), and from BAND_OVR and DAC_OVR while OVR bits 0 and 1 are set
(ref): each changes at most once a reference cycle, right after the clock that owns it.

### Band edge and overrides

- A hop happens only while the lock detector's last window counted right, and never again once
  the code has pinned at its end in the end band (1023 in band 0, or 0 in band 31) until the loop
  is started again. That pin sets STATUS bit 7 (out of range). The ring then slips, the wrong
  count raises lol, and the new search ends in CALFAIL if it chooses that end band again.
- While OVR is non-zero the filter makes no hop and no share is rewritten, and r is 0. With the
  code held (OVR bit 1) the filter's code follows DAC_OVR, and with the band held (OVR bit 0) its
  band follows BAND_OVR, so at the release the loop goes on from what was held.

### Register map (idl_regs, on ref)

A write takes effect on the ref edge with reg_we high. N, KI, WEXP, C0 and TWAIT are taken only while the
loop is stopped (state IDLE or CALFAIL); a write while it runs, or a value out of range, is refused:
the register keeps its value and STATUS bit 3 (bad_write) is set. A refused write starts nothing.

| addr | name | bits | reset | meaning |
|---|---|---|---|---|
| 0x00 | CTRL | 3:0 | 0b1110 | [0] run (1 while stopped starts a calibration; 0 stops, from any state), [1] hop_en (band hops), [2] gear_en (2*Ki for 256 div edges after a hop), [3] rate_en (the integral filter's drift-rate path); bits 1 to 3 reach the div domain through two flops |
| 0x01 | N | 4:0 | 20 | division ratio 16..24; p = N - 16 |
| 0x02 | KI | 6:0 | 32 | Ki x 64: a power of two 1..64 (Ki = 2^-k, k = 0..6); 0 and other values refused |
| 0x03 | KP | 1:0 | 1 | pump current select |
| 0x04 | OVR | 2:0 | 0 | overrides: [0] band from BAND_OVR, [1] code from DAC_OVR, [2] pen held low; while any is set the drift rate is held at 0 and no hop rewrites a share |
| 0x05 | BAND_OVR | 4:0 | 16 | band code while OVR bit 0 is set |
| 0x06 | DAC_OVR | 9:0 | 512 | integral code while OVR bit 1 is set |
| 0x07 | WEXP | 3:0 | 13 | count window W = 2^WEXP reference cycles, 13 or 14 (W >= 6,000 at N = 24: design review R6) |
| 0x08 | C0 | 14:0 | 9000 | I0/Ilsb, the ring's base current in DAC LSBs, 1 to 32,767 (about 7,000 at tt, below; 15 bits leave a factor of 4.7); 0 and larger values refused (below) |
| 0x09 | STATUS | r, w1c | | [0] lock, [1] lol (sticky, write 1 to clear), [2] cal_fail, [3] bad_write (sticky, write 1 to clear), [6:4] sequencer state: 0 IDLE, 1 SEARCH, 2 ACQ, 3 LOCK, 4 CALFAIL, 5 WAIT (a start held by TWAIT), [7] out of range (sticky, write 1 to clear) |
| 0x0A | BAND | r | | band code at the ring |
| 0x0B | DAC | r | | integral code at the DAC |
| 0x0C | BSEL | r | | band chosen by the last search |
| 0x0D | CSTART | r | | start code of the last search |
| 0x0E | COUNT | r | | the band search's last count |
| 0x0F | LDCOUNT | r | | the lock detector's last window count |
| 0x10-0x1F | | | | reserved for the capture control (idl_capture): read 0, writes ignored |
| 0x20+b | Q_DN[b] | 12:0 | 2794 | b = 0 to 30: share of boundary b (band b faster, b+1 slower) removed on a hop b+1 -> b, 2^-16 units: (I_slow - I_fast)/I_slow; 13 bits cover shares to 0.125 (a band step is at most about 0.1 of the current); a larger value, b = 31, or a write in the 64 cycles after reset is refused; reads three edges after the address |
| 0x40+b | Q_UP[b] | 12:0 | 2918 | b = 0 to 30: share of boundary b added on a hop b -> b+1: (I_slow - I_fast)/I_fast |
| 0x60 | TWAIT | 15:0 | 16384 | start wait: reference cycles after reset's release before a calibration starts (below); 0 is no wait |

The share table is written by the bus, by the band search (each boundary within reach of the
chosen band) and by the integral filter's rewrite, from 1,536 div edges after each hop. It is the
kit's fakeram7_64x21 macro (Q_DN[b] in word b, Q_UP[b] in word 32 + b, 13 of its 21 bits), with
one port for a read or a write on each edge. The macro has no reset, so the register block writes
the reset values into its 64 words in the 64 reference cycles after reset's release; a bus write of
a share in that time is refused and flagged. After that the port goes to a bus write first, then
to the search's or the rewrite's write, then to the share link's read, and last to a bus read, so
the last writer wins as when each had a port. A share reads three edges after its address is set
(the other registers one edge after), since the search and the share link may hold the port on
one of the first two. Its reset values are those of a band step of 3% with alpha = 0.7,
and only rst_n restores them. A stop, a loss of lock or an acquisition time-out leaves the table
as it is, and a rewrite that has not reached the reference domain when the loop stops is dropped
(doc/notes/rtl-share-reset.md).
BAND and DAC read quasi-static words from the div domain: a status value only. The register block
checks nothing about OVR, BAND_OVR, DAC_OVR and KP: they are taken at any time.

### TWAIT: the start wait after power-up

The bias's gate filters (I0's 100 kohm and 25 pF, the DAC's 100 kohm and 5 pF) start at power-up
and bring I0 and the DAC within one DAC step of their final value 18.8 to 35.9 us after a 100 ns
ramp of VDD and iref (ss, 0 C the slowest; `make bias-start`, doc/runs/bias-start.md,
schematic). A band search that counted sooner would count a ring whose I0 still rises and could
choose the wrong band or fail (doc/notes/bias-filter-start.md). So the sequencer counts reference
cycles from reset's release, and a start written before the count reaches TWAIT waits in state
WAIT (STATUS[6:4] = 5; pen low, band 16 and code 512 as in IDLE) and enters the search when it
does. The reset value, 16,384 cycles (65.5 us at 250 MHz), is 1.8 times the slowest run. The count
runs once after reset: a later start, a stop and a start, or the new search after a loss of lock
does not wait. A write while the loop runs is refused and flagged as the other configuration
registers' are. Requirements: rst_n held low until VDD and iref are up; a supply or iref that
rises in more than about 30 us needs a larger TWAIT (written while stopped, before the first
start: the count runs on to 65,535 cycles, so a value written before the count reaches it holds the start)
or a later release of rst_n.

### C0: the value bring-up must write

A hop moves the code by q x (c0 + code), q a share from the table and c0 = C0 = I0/Ilsb, so
that the step follows the ring current I = I0 + code x Ilsb as it drifts (design review R6).
The band search and the rewrite after a hop compute their shares with the same c0, so for them a
c0 off by a fraction x moves a hop's step by only about x (c_hop - c_cal)/(c0 + c), under 1% of
x (from the equations, not run); but a share written over the bus, or any share compared with
the ring's own, is a fraction of the true ring current only when C0 is the design's ratio. So
bring-up writes C0, while the loop is stopped and before the first run, with I0/Ilsb of the
corner from the design's fits (I0 the bias block's base current into vr, Ilsb the DAC's step).
At tt the match bench's nominal circuit gives I0 = 1.8179 mA into vr held at 0.432 V and a DAC step
of 260.55 nA (the DAC's span over 1,023 codes), so C0 = 6,977; the same run gives 7,039 at ss, 105 C
(1.7483 mA / 248.36 nA) and 6,744 at ff, 0 C (1.8822 mA / 279.11 nA). These are the match bench's
figures in the CI run of 9450461 (doc/runs/match.md, section "After the sizing for matching";
schematic). Since that run the bias's and the DAC's netlists have changed only in their wire
capacitors to VSS, which carry no DC current, and in a comment. The model's benches start and ramp
write the ratio of their own fit of the ring, with vr free as the ring loads it: 7,218 at tt, 3.5%
above (make start at 49f5dcd, doc/runs/start.md). The reset value 9,000 is a placeholder, 29% above
the tt ratio, so bring-up must write C0. The logic bench's model ring has constants of its own and
writes its own ratio (doc/notes/rtl-bench-c0-units.md).

Bring-up order: hold rst_n until VDD and iref are up; write C0 (and N, KI, WEXP, TWAIT if not the
reset values) while stopped, then CTRL = 0b1111 (run with hop, gear and rate on); wait for STATUS
bit 0 (the first search begins no sooner than TWAIT cycles after reset's release). A write of CTRL takes all four
bits: a stop is CTRL = 0b1110, which keeps hop, gear and rate on.

### d_cosim vectors of idl_ctrl_cosim (rtl/idl_ctrl_cosim.sv)

In the model's decks the logic runs inside ngspice as one d_cosim block (Verilator through
vlnggen), with one input and one output vector, because vlnggen lists a Verilated block's ports in
Verilator's order, not the source's. d_cosim maps the nodes of an instance's bracket from the
vector's most significant bit down: the first node is din[28] (dout[31]), the last din[0] (dout[0]).
Neither vector may pass 32 bits: vlnggen's shim tests a bit as `x & (1 << i)` on an int, so bit 32
of a wider vector reads bit 0 (doc/notes/model-cosim-32-bits.md). So the output carries the low 13
bits of reg_rdata (no register that the model reads is wider), and leaves out p and kp, which are
the registers N and KP as written and are read back over the bus.

    din[28:0]  = {reg_wdata[15:0], reg_addr[7:0], reg_we, tdc_bit, rst_n, div, ref}
    dout[31:0] = {reg_rdata[12:0], cal_fail, lol, lock, pen, dac[9:0], band[4:0]}

| vector bits | signal |
|---|---|
| din[28:13] | reg_wdata[15:0] |
| din[12:5] | reg_addr[7:0] |
| din[4] | reg_we |
| din[3] | tdc_bit |
| din[2] | rst_n |
| din[1] | div |
| din[0] | ref (ref_clk) |
| dout[31:19] | reg_rdata[12:0] |
| dout[18] | cal_fail |
| dout[17] | lol |
| dout[16] | lock |
| dout[15] | pen |
| dout[14:5] | dac[9:0] |
| dout[4:0] | band[4:0] |

Instance in a deck (29 inputs, 32 outputs):

    actl [wd15 .. wd0 ad7 .. ad0 we tdc_bit rst_n div ref]
    +    [rd12 .. rd0 cal_fail lol lock pen d9 .. d0 b4 .. b0] idl_ctrl_cosim

Reset in a deck: the flops reset on rst_n's falling edge in simulation (silicon resets on the
level), so a deck drives rst_n high at time 0, then low for a few reference cycles, then high;
Verilator's initial zeros are not the reset values (doc/notes/rtl-cosim-reset-edge.md). A deck
that runs the loop writes C0 and CTRL through reg_we, reg_addr and reg_wdata as bring-up does,
one write a reference cycle, with the data settled around ref's rising edge. The library is built
by `make cosim-ctrl` (build/cosim_ctrl/idl_ctrl_cosim.so). model/idl_loop_ctrl.cir runs it in the
model's loop (benches start, ramp and ramp10), its bus driven from a d_source file of writes.
