* InuDriftLock: the behavioural loop (model)
*
* InuDriftLock: architecture and budgets, sections Loop and Model. Every block is a behavioural
* element fitted at the corner by model/idl_loopmodel.py, which writes a copy of this deck with its
* `.param` lines set and runs it from the run folder:
*   ring, buffer and divider   model/idl_vco.va (OpenVAF, phase domain), laws fitted at two
*                              temperatures, the temperature an input node
*   PFD and pump               a tri-state PFD of XSPICE flops (reset delay trst); the pump moves
*                              ip (its fitted charge slope through the PFD near e = 0, A) times
*                              the UP less the DN pulse, plus q0 (its fitted charge per cycle at
*                              e = 0) as a steady current q0*fref
*   delta-sigma TDC            first order: the channel that the bit picks is delayed by tau, the
*                              integrator sums (e - zero - tau*(2b - 1)) each cycle and a clocked
*                              comparator gives b; density 1/2 + (e - zero)/(2 tau) for |e| < tau
*                              (tau here is the gain's tau, 1/(2 x gain), and zero the e at the
*                              pins where the density is 1/2: both fitted on the transistor TDC
*                              with the loop's bias, drivers and loads, bench/tdc.py fit)
*   integral filter            rtl/idl_integral.sv in d_cosim (Verilator, `make cosim`), clocked
*                              by div, preset code0, Ki = 2^-k
*   DAC and bias               i0 + ilsb*code into vr (fitted), each bit a 10 ps linear step
* Reference: 250 MHz with a phase (seconds, ref late > 0) of v(pm), a PWL of phase steps that the
* runner sets (tstep1 to +astep, tstep2 back to 0), through rref into the PFD and TDC.
* Prints reached_end; writes loop.dat (time, ref, div, the code as a voltage, sat).
*
* Units: seconds, amperes, volts, degrees C. Lengths are counts of reference cycles (ncyc).

* ---- set by the runner (each `.param` line one name); the values here are the model bench's at tt,
* N = 20, 0 C (signoff sim at commit e75e921, 2026-12-21: the TDC's fitted gain as tau and its zero),
* so that the deck runs by hand from the project's root:
*     make cosim vco && ngspice -b model/idl_loop.cir
.param vdd = 0.7
.param fref = 2.5e+08
.param nn = 20
.param band = 9
.param tempc = 0
.param code0 = 493
.param k = 1
.param ip = 0.000405882
.param q0 = 5.64706e-16
.param i0 = 0.00180834
.param ilsb = 2.35801e-07
.param tau = 4.01736e-11
.param zero = 1.19975e-13
.param e0 = 0
.param astep = 2.00868e-11
.param tstep1 = 3.2e-07
.param tstep2 = 1.16e-06
.param ncyc = 500
.param tmax = 2e-11
.param duty = 0.4
.param ta = 0
.param iref = 0.001
.param tb = 105
.param r0a = 2.07007e-10
.param r1a = 1.25212e-11
.param r2a = 2.42996e-14
.param al0a = 0.708896
.param al1a = 0.00186874
.param v1a = 0.369774
.param betaa = 0.243294
.param r0b = 1.95947e-10
.param r1b = 1.11855e-11
.param r2b = 3.02557e-14
.param al0b = 0.641722
.param al1b = 0.00213871
.param v1b = 0.347191
.param betab = 0.302931
.param cvr = 5e-13
.param rout = 200
* ---- derived
.param tper = {1/fref}
.param tend = {ncyc/fref}
.func bitof(x, j) {floor(x/2^j) - 2*floor(x/2^(j+1))}

VDD VDD 0 {vdd}
Vtemp temp 0 {tempc}

* ---- the reference: rising where fref*(t - pm) - 1/2 is an integer, about 5 ps edges, 200 ohm
Vpm pm 0 pwl(0 0 {tstep1} 0 {tstep1 + 100p} {astep} {tstep2} {astep} {tstep2 + 100p} 0)
Bref refs 0 V = {vdd/2}*(1 + tanh(300*sin(2*pi*({fref}*(time - v(pm)) - 0.5))))
Rref refs ref 200
Cref ref 0 2f

* ---- ring, buffer and divider; div rises e0 after ref at the start; rout as ref's source impedance
Vb0 b0 0 {vdd*bitof(band, 0)}
Vb1 b1 0 {vdd*bitof(band, 1)}
Vb2 b2 0 {vdd*bitof(band, 2)}
Vb3 b3 0 {vdd*bitof(band, 3)}
Vb4 b4 0 {vdd*bitof(band, 4)}
.model lvco idl_vco ta={ta} tb={tb} iref={iref} r0a={r0a} r1a={r1a} r2a={r2a} al0a={al0a} al1a={al1a}
+ v1a={v1a} betaa={betaa} r0b={r0b} r1b={r1b} r2b={r2b} al0b={al0b} al1b={al1b} v1b={v1b}
+ betab={betab} nn={nn} fref={fref} phi0={0.5 + e0*fref} duty={duty} vdd={vdd} cvr={cvr} rout={rout}
Nvco vr div b0 b1 b2 b3 b4 temp eph 0 lvco
Cdiv div 0 2f

* ---- into the digital domain at vdd/2; every delay set (not the 1 ns default)
.model ladc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model lbuf d_buffer(rise_delay=1e-15 fall_delay=1e-15)
.model land d_and(rise_delay=1e-15 fall_delay=1e-15)
.model lor d_or(rise_delay=1e-15 fall_delay=1e-15)
.model linv d_inverter(rise_delay=1e-15 fall_delay=1e-15)
.model lone d_pullup(load=0)
.model lff d_dff(clk_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15 fall_delay=1e-15 ic=0)
.model lpulse dac_bridge(out_low=0 out_high={vdd} t_rise=2e-12 t_fall=2e-12)
Aadc [ref div] [dref ddiv] ladc
Aone one lone

* ---- PFD: UP set by ref, DN by div, both reset trst after both are set
Apu one dref NULL prst up_d NULL lff
Apd one ddiv NULL prst dn_d NULL lff
Apb [up_d dn_d] pboth land
Aprst pboth prst lrst
.model lrst d_buffer(rise_delay=15e-12 fall_delay=1e-15)
Apump [up_d dn_d] [up dn] lpulse
* the pump: ip per volt of (up - dn) / vdd into vr, and the steady charge q0 per cycle
Bpump 0 vr I = {ip}*(v(up) - v(dn))/{vdd}
Iq0 0 vr {q0*fref}

* ---- delta-sigma TDC. sel = b: sel high delays ref (channel a), sel low delays div (channel b).
* The select follows the bit only while ref, div and the delay are all low.
Anor [dref ddiv dly] anyhigh lor
Alow anyhigh lowall linv
Asel bit lowall NULL NULL sel selb ldlatch
.model ldlatch d_dlatch(data_delay=1e-15 enable_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15 fall_delay=1e-15 ic=0)
Am1 [sel dref] m1 land
Am2 [selb ddiv] m2 land
Amo [m1 m2] din lor
Adly din dly ltau
.model ltau d_buffer(rise_delay={tau} fall_delay={tau})
Aa1 [sel dly] a1 land
Aa2 [selb dref] a2 land
Aao [a1 a2] cha lor
Ab1 [selb dly] b1d land
Ab2 [sel ddiv] b2d land
Abo [b1d b2d] chb lor
* edge-triggered gate: the pulses are the non-overlap of the two channels' rising edges
Afa one cha NULL trst fa fab lff
Afb one chb NULL trst fb fbb lff
Afboth [fa fb] fboth land
Atrst fboth trst lmask
.model lmask d_buffer(rise_delay=100e-12 fall_delay=1e-15)
Atp [fa fbb] tp land
Atn [fb fab] tn land
Acmpclk fboth cmpclk lcmp
.model lcmp d_buffer(rise_delay=80e-12 fall_delay=1e-15)
Atpa [tp tn] [tpa tna] lpulse
* integrator: +1 V per ns of (channel b later than a), less zero each cycle
Bint 0 vint I = 1e-6*((v(tpa) - v(tna))/{vdd} - {zero*fref})
Cint vint 0 1e-15
Rint vint 0 1e12
* the integrator starts at the comparator's threshold: at the operating point zero's steady current
* (zero*fref uA) would flow through Rint alone and put vint at -zero*fref*1e6 V (-30 V at 0.12 ps)
.ic v(vint)=0
Acmpin [vint] [vpos] lcmpadc
.model lcmpadc adc_bridge(in_low=0 in_high=0 rise_delay=1e-15 fall_delay=1e-15)
Aq vpos cmpclk NULL NULL bit NULL lff
Abit [bit] [tdc_bit] lpulse

* ---- the integral filter (rtl/idl_integral.sv) in d_cosim, clocked by div; rst_n released at T
Vrst rstn_a 0 pwl(0 0 {tper} 0 {tper + 20p} {vdd})
Vic9 ic9 0 {vdd*bitof(code0, 9)}
Vic8 ic8 0 {vdd*bitof(code0, 8)}
Vic7 ic7 0 {vdd*bitof(code0, 7)}
Vic6 ic6 0 {vdd*bitof(code0, 6)}
Vic5 ic5 0 {vdd*bitof(code0, 5)}
Vic4 ic4 0 {vdd*bitof(code0, 4)}
Vic3 ic3 0 {vdd*bitof(code0, 3)}
Vic2 ic2 0 {vdd*bitof(code0, 2)}
Vic1 ic1 0 {vdd*bitof(code0, 1)}
Vic0 ic0 0 {vdd*bitof(code0, 0)}
Vk2 k2 0 {vdd*bitof(k, 2)}
Vk1 k1 0 {vdd*bitof(k, 1)}
Vk0 k0 0 {vdd*bitof(k, 0)}
Aicode [ic9 ic8 ic7 ic6 ic5 ic4 ic3 ic2 ic1 ic0 k2 k1 k0 tdc_bit rstn_a]
+ [dic9 dic8 dic7 dic6 dic5 dic4 dic3 dic2 dic1 dic0 dk2 dk1 dk0 dbit drstn] ladc
* din[15:0] = {init_code[9:0], k[2:0], tdc_bit, rst_n, div}; dout[10:0] = {sat, dac[9:0]}
Aint [dic9 dic8 dic7 dic6 dic5 dic4 dic3 dic2 dic1 dic0 dk2 dk1 dk0 dbit drstn ddiv]
+ [sat q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] lint
.model lint d_cosim(simulation="build/cosim/idl_integral_cosim.so" delay=10e-12)
Adac [sat q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [sata c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] lbit
.model lbit dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)

* ---- bias and DAC: i0 + ilsb*code into vr. Bit j is a linear source of 2^j*ilsb at vdd from its
* bridge, whose 10 ps ramp is the bit's step (ten tanh steps in one expression cost about a third of
* the run's CPU: ss, N = 20, 0 C, 7.5 and 7.3 s against 11.5 and 11.5 s, the same bandwidth within
* the fit's scatter; doc/runs/model.md, Cost)
Ii0 0 vr {i0}
Gd0 0 dacm c0 0 {1*ilsb/vdd}
Gd1 0 dacm c1 0 {2*ilsb/vdd}
Gd2 0 dacm c2 0 {4*ilsb/vdd}
Gd3 0 dacm c3 0 {8*ilsb/vdd}
Gd4 0 dacm c4 0 {16*ilsb/vdd}
Gd5 0 dacm c5 0 {32*ilsb/vdd}
Gd6 0 dacm c6 0 {64*ilsb/vdd}
Gd7 0 dacm c7 0 {128*ilsb/vdd}
Gd8 0 dacm c8 0 {256*ilsb/vdd}
Gd9 0 dacm c9 0 {512*ilsb/vdd}
Vdacm dacm vr 0
* the code as one voltage (1 V a code), for the record only: it loads nothing. It is the DAC's own
* current over ilsb, read through Vdacm (a second expression of its own took about a fifth of the
* run's CPU: 9.7 and 9.6 s against 11.9 and 12.4 s, as above)
Hcode code 0 Vdacm {1/ilsb}

.options method=trap chgtol=1e-17
* only what the runner reads is kept: the same time points and figures, and no more CPU than
* keeping every node (ss, N = 20, 0 C, three pairs of runs on a loaded machine: 11.3, 16.2 and
* 14.1 s against 14.8, 16.4 and 15.8 s; doc/runs/model.md, Cost)
.save v(ref) v(div) v(code) v(sata)
.tran 1p {tend} 0 {tmax}
.control
pre_osdi build/osdi/idl_vco.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let reached_end = time[length(time) - 1]
print reached_end
wrdata loop.dat v(ref) v(div) v(code) v(sata)
.endc
.end
