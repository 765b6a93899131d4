* InuDriftLock: smoke bench of the integral filter as a d_cosim block (Verilator)
*
* The integral filter (rtl/idl_integral.sv, wrapped by rtl/idl_integral_cosim.sv and built by
* `make cosim` into build/cosim/idl_integral_cosim.so) is clocked by a 250 MHz div, fed a TDC bit
* with 3/4 ones, k = 2 (Ki = 1/4) and init_code = 512, and its code d9..d0 drives two kit inverters
* a bit, so the outputs have real edges. Expected after 64 div edges from reset's release:
*     512 + 64*(3/4*2 - 1)*(1/4) = 520.
* Prints `code_at_start = N` (at 1 ns, before the first div edge), `code_in_reset = N` (after 4
* div edges with rst_n low) and `code_after_64 = N`; both before release are the preset 512,
* and fails (exit 1) when the run did not reach its end time or a code differs from the
* expected one (a library that d_cosim could not load leaves every bit at 0).
*
* Run from the project's root (d_cosim loads the library by a path relative to it):
*     SIGNOFF_HEADER=<models, .temp, .param lines> SIGNOFF_NETLIST=<kit cells, devices named N...>
*     SPICE_USERINIT_DIR=<folder of a .spiceinit that loads the OSDI> ngspice -b bench/cosim_smoke.sp
* Kit cell used: INVx2_ASAP7_75t_R.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

VDD VDD 0 {vdd}

* ---- stimulus, one reference cycle T = 4 ns; counts of cycles, not wall time
* div rises at 2 ns + n*T (20 ps edges).
Vdiv div_a 0 PULSE(0 {vdd} 2n 20p 20p 1.98n 4n)
* rst_n low through the first 4 div edges, released mid-cycle at 16 ns (between edges 4 and 5).
Vrst rst_a 0 PWL(0 0 16n 0 16.02n {vdd})
* tdc_bit changes mid-cycle, settled before each div edge: a 4-cycle pattern 0 1 1 1 (3/4 ones).
Vbit bit_a 0 PULSE(0 {vdd} 4n 20p 20p 11.98n 16n)

* ---- into the digital domain: inputs at vdd/2, every delay set (1 ps, not the 1 ns default)
* Node order is din[15:0] = {init_code[9:0], k[2:0], tdc_bit, rst_n, div}, most significant first.
* init_code = 512 (ic9 high), k = 2 (k1 high): constant nodes VDD and 0.
Aadc [VDD 0 0 0 0 0 0 0 0 0  0 VDD 0  bit_a rst_a div_a]
+    [ic9 ic8 ic7 ic6 ic5 ic4 ic3 ic2 ic1 ic0 k2 k1 k0 tdc_bit rst_n div] adc_half
.model adc_half adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* ---- the integral filter, Verilated (dout[10:0] = {sat, dac[9:0]}); output delay 10 ps
Aint [ic9 ic8 ic7 ic6 ic5 ic4 ic3 ic2 ic1 ic0 k2 k1 k0 tdc_bit rst_n div]
+    [sat q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] idl_integral_cosim
.model idl_integral_cosim d_cosim simulation="build/cosim/idl_integral_cosim.so" delay=10p

* ---- back to the analog domain with 20 ps edges, then two kit inverters a bit
Adac [sat q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [sat_a b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] dac_rail
.model dac_rail dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

.subckt idl_smoke_bit VSS VDD in out
* two INVx2 in series: the dac_bridge's ramp becomes a real CMOS edge at the bit's output
X1 VSS VDD in mid INVx2_ASAP7_75t_R
X2 VSS VDD mid out INVx2_ASAP7_75t_R
Cw_mid mid VSS {cwire*cscale*wires}
.ends idl_smoke_bit

Xd9 0 VDD b9 d9 idl_smoke_bit
Xd8 0 VDD b8 d8 idl_smoke_bit
Xd7 0 VDD b7 d7 idl_smoke_bit
Xd6 0 VDD b6 d6 idl_smoke_bit
Xd5 0 VDD b5 d5 idl_smoke_bit
Xd4 0 VDD b4 d4 idl_smoke_bit
Xd3 0 VDD b3 d3 idl_smoke_bit
Xd2 0 VDD b2 d2 idl_smoke_bit
Xd1 0 VDD b1 d1 idl_smoke_bit
Xd0 0 VDD b0 d0 idl_smoke_bit
* each bit's load: its wire and about one DAC switch gate (2 fF)
C9 d9 0 {2f*cscale+cwire*cscale*wires}
C8 d8 0 {2f*cscale+cwire*cscale*wires}
C7 d7 0 {2f*cscale+cwire*cscale*wires}
C6 d6 0 {2f*cscale+cwire*cscale*wires}
C5 d5 0 {2f*cscale+cwire*cscale*wires}
C4 d4 0 {2f*cscale+cwire*cscale*wires}
C3 d3 0 {2f*cscale+cwire*cscale*wires}
C2 d2 0 {2f*cscale+cwire*cscale*wires}
C1 d1 0 {2f*cscale+cwire*cscale*wires}
C0 d0 0 {2f*cscale+cwire*cscale*wires}

.control
set num_threads=1
* lengths as counts of reference cycles T: 4 in reset, 64 running, 2 more to the end
let tref = 4e-9
let n_reset = 4
let n_run = 64
let t_start = 0.25*tref
let t_reset = (n_reset - 0.25)*tref
let t_meas = (n_reset + n_run + 0.5)*tref
let t_stop = (n_reset + n_run + 2)*tref
tran 1p $&t_stop 0 5p
* the run must reach its end time (ASAP7 runs can stop early with exit code 0)
let t_last = time[length(time) - 1]
if t_last < t_stop*(1 - 1e-6)
  echo "cosim_smoke: FAILED, the run stopped at $&t_last s of $&t_stop s"
  quit 1
end
echo "cosim_smoke: the run reached its end time, $&t_last s"
* the code read from the inverters' outputs, each bit against vdd/2
let vh = 0.5*v(VDD)[0]
let code = (v(d9) gt vh)*512 + (v(d8) gt vh)*256 + (v(d7) gt vh)*128 + (v(d6) gt vh)*64
+        + (v(d5) gt vh)*32 + (v(d4) gt vh)*16 + (v(d3) gt vh)*8 + (v(d2) gt vh)*4
+        + (v(d1) gt vh)*2 + (v(d0) gt vh)*1
* read at a time point, not by meas (a failed meas would keep an old value): the sample index
* is the count of time points before the reading time
let i_start = mean(time lt t_start)*length(time)
let i_reset = mean(time lt t_reset)*length(time)
let i_meas = mean(time lt t_meas)*length(time)
let code_at_start = code[i_start]
let code_in_reset = code[i_reset]
let code_after_64 = code[i_meas]
echo "code_at_start = $&code_at_start"
echo "code_in_reset = $&code_in_reset"
echo "code_after_64 = $&code_after_64"
* self-check: a library that d_cosim could not load leaves the code at 0 and the run goes on
if (code_at_start = 512) & (code_in_reset = 512) & (code_after_64 = 520)
  echo "cosim_smoke: PASS (expected 512 at start and in reset, 520 after 64 edges)"
  quit 0
end
echo "cosim_smoke: FAILED (expected 512 at start and in reset, 520 after 64 edges)"
quit 1
.endc

.end
