# Run: the integral filter as a d_cosim block in ngspice (smoke, tt)

The integral filter (`rtl/idl_integral.sv`) in its one-vector wrapper (`rtl/idl_integral_cosim.sv`),
Verilated by ngspice's vlnggen and run by d_cosim inside a plain ngspice deck,
`bench/cosim_smoke.sp`. Typical corner only (tt, 0.7 V, 25 C). ngspice 45, Verilator 5.046.

## Build

    make cosim        # from the project's root

Result: `cosim: built build/cosim/idl_integral_cosim.so` (about 14 s); a second `make cosim`
prints `cosim: build/cosim/idl_integral_cosim.so is up to date`. Run the same way in a fresh clone
(with the new files copied in) under `env -i PATH=$PATH HOME=<empty folder>`, twice, and once with
HOME unset after touching a source: built, up to date, rebuilt; the library was byte-identical to
the one built in the working tree, and nothing was written into HOME. A source with a syntax error
makes the target fail (exit 2 from make) and print the end of `build/cosim/vlnggen.log`.

## Run

From the project's root, with three files in the work folder:

    SIGNOFF_HEADER=/tmp/work_rtl/header_tt.sp SIGNOFF_NETLIST=/tmp/work_rtl/inv_x2.sp \
    SPICE_USERINIT_DIR=/tmp/work_rtl ngspice -b bench/cosim_smoke.sp

- `/tmp/work_rtl/.spiceinit`: `set num_threads=1`, `set ng_nomodcheck`,
  `osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi`.
- `header_tt.sp`: `.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm`, `.temp 25`,
  `.param vdd=0.7 cwire=0.15f cscale=1 rscale=1 nratio=20`.
- `inv_x2.sp`: INVx2_ASAP7_75t_R with its two extraction subcircuits `PM_INVx2_ASAP7_75t_R%A` and
  `%Y`, copied from the kit's `asap7sc7p5t_28_R.sp`, devices renamed M to N and `W=` removed (the
  OSDI model has no `w`; see the note on the kit inverter). Not committed.

ngspice 45 expands environment variables in `.include` paths and stops with
`Cannot read environmental variable ...` when one is missing, so the same deck takes signoff's
header and netlist in a command bench.

Stimulus: div at 250 MHz (rising at 2 ns + n x 4 ns, 20 ps edges), rst_n low for 4 div edges and
released at 16 ns, tdc_bit 0 1 1 1 repeating (3/4 ones, changing mid-cycle), init_code 512, k = 2.
Each of d9..d0 goes through the dac_bridge and two INVx2 into 2 fF plus wire. Length: 70
reference cycles (280 ns), `tran 1p 280n 0 5p`, trap.

## Result (tt)

    cosim_smoke: the run reached its end time, 2.8E-07 s
    code_at_start = 512
    code_in_reset = 512
    code_after_64 = 520
    cosim_smoke: PASS (expected 512 at start and in reset, 520 after 64 edges)

Exit 0; 56,938 time points; 2 min 33 s on one thread. Expected after 64 edges:
512 + 64 x (3/4 x 2 - 1) / 4 = 520. The first edge after release samples a 0 (code 511.75, so 511),
the next a 1 (512.0).

The same deck with three `meas` lines added (a copy in the work folder): d0 at the inverters'
output rises 20 to 80% in 8.4 ps and falls 80 to 20% in 7.3 ps; at the dac_bridge's output it
rises in 12.0 ps (its 20 ps ramp). d0 crosses mid-swing about 50 ps after div's edge at 18 ns
(1 ps adc_bridge, 10 ps d_cosim, the bridge's ramp and two inverters).

Failure checks run: a copy with a wrong library path ran to its end with every bit 0 and exit 0
from ngspice's side; d_cosim only prints `d_cosim failed to load simulation binary`. The deck's
own check then printed `cosim_smoke: FAILED ...` and exited 1.

## The lines to copy into the loop deck

    * din[15:0] = {init_code[9:0], k[2:0], tdc_bit, rst_n, div}; the first node is the MSB
    Aadc [VDD 0 0 0 0 0 0 0 0 0  0 VDD 0  bit_a rst_a div_a]
    +    [ic9 ic8 ic7 ic6 ic5 ic4 ic3 ic2 ic1 ic0 k2 k1 k0 tdc_bit rst_n div] adc_half
    .model adc_half adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

    * dout[10:0] = {sat, dac[9:0]}
    Aint [ic9 ic8 ic7 ic6 ic5 ic4 ic3 ic2 ic1 ic0 k2 k1 k0 tdc_bit rst_n div]
    +    [sat q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] idl_integral_cosim
    .model idl_integral_cosim d_cosim simulation="build/cosim/idl_integral_cosim.so" delay=10p

    Adac [sat q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [sat_a b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] dac_rail
    .model dac_rail dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

What the loop deck has to keep:
- Run ngspice from the project's root: d_cosim opens the library by a path relative to the
  working folder (for a missing file it reports the path under ngspice's library folder, and
  the run goes on).
- The node order: d_cosim maps the first node of a bracket to the vector's most significant
  bit. idl_pll's ports run d0..d9; the bracket runs d9..d0.
- adc_bridge with `in_low = in_high = vdd/2`: a level between the two would be UNKNOWN, which the
  Verilated block ignores (it keeps the last value).
- tdc_bit must be settled before div rises (the block samples it on div's rising edge with no
  synchroniser); in the loop it comes from the StrongARM's latch, decided near mid-cycle.
- The block powers up in its reset state (the wrapper's `initial` line; see the note on the reset
  edge), so the code is init_code from time 0 (run with rst_n starting low; a start with rst_n
  high was not run); releasing rst_n mid-cycle keeps the release away from div's edge.
- A failed load leaves every bit 0 and the run goes on: check a code you know (e.g. init_code
  before the first edge).

Not run: other corners, the loop, and signoff's own conversion of INVx2 (`$SIGNOFF_NETLIST`).
