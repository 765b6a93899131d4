# InuDriftLock: block interfaces and first-cut operating point

The working agreement between the blocks of the first loop. The specification's limits are in the
locked limits file; the plan of record is the architecture document ("Analog blocks", "Loop",
"Budgets"). Where a block's measured number differs from a target here, the block's note in
docs/notes/ and the datasheet give the measured number and the reason.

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
  `Cw_<net> <net> VSS {cwire*cscale}`. Ideal capacitors are `{C*cscale}` (e.g. `{4f*cscale}`),
  resistors `{R*rscale}`. No ideal source, switch, delay or amplifier inside a block.
- Parameters that decks and signoff define: `vdd`, `cwire` (0.15 fF), `cscale`, `rscale`, `nratio`.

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
| idl_tdc_cp | VDD VSS up dn vbp vbn vint vcm |
| idl_strongarm | VDD VSS clk inp inn q qb |
| idl_div23_tspc | VDD VSS ck p modin modout o |
| idl_div23 | VDD VSS ck p modin modout o |
| idl_buf | VDD VSS in out odiv |
| idl_tdc (parent) | VDD VSS ref div vbp vbn bit |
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
