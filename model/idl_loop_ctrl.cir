* InuDriftLock: the behavioural loop with the whole logic (model)
*
* The blocks of model/idl_loop.cir around idl_ctrl in d_cosim (rtl/idl_ctrl_cosim.sv, `make
* cosim-ctrl`), which sets band, code, pen and kp and is brought up through its register bus
* from a file of writes (regs.txt, one write a reference cycle). model/idl_ramp.py writes a copy
* of this deck with its `.param` lines, its temperature and its writes set, and runs it.
* The ring's laws are piecewise linear between up to four fitted temperatures; I0, the DAC's step,
* the pump and the TDC's zero are linear or piecewise linear in v(temp) from their own fits; the
* TDC's delay is one value (a digital delay can't follow a node).
* The time step: the search counts edges and needs no fine step, so the largest step is tcoarse
* (set by the runner at 500 ps: two steps or more in div's shortest high time in the search, 8/N
* of the reference period, 1.33 ns at N = 24) and a small swing on a dummy node (vstep) holds the
* step near 20 ps whenever pen is high.
* Writes one row a reference cycle at the ref edges (.options interp): e (ps, unwrapped), the
* code, the band and pen; and the events of the digital nodes lock, lol, cal_fail and the register
* bus's read data (eprint), which need no analog bridge: each bridge output is loaded at every
* time point, and the 16 that these took cost about a fifth of the run's CPU.

* ---- set by the runner
.param vdd = 0.7
.param fref = 2.5e+08
.param nn = 20
.param ncyc = 2000
.param tcoarse = 5e-10
.param duty = 0.4
.param iref = 0.001
.param cvr = 5e-13
.param rout = 200
.param tau = 4e-11
.param zero0 = 0
.param zero1 = 0
.param ipa = 4e-4
.param ipb = 4e-4
.param q0a = 5e-16
.param q0b = 5e-16
.param ta = 0
.param tb = 35
.param tc = 70
.param td = 105
.param i0a = 1.8e-3
.param i0b = 1.8e-3
.param i0c = 1.8e-3
.param i0d = 1.8e-3
.param ilsba = 2.3e-7
.param ilsbb = 2.3e-7
.param ilsbc = 2.3e-7
.param ilsbd = 2.3e-7
.param r0a = 2.07e-10
.param r1a = 1.25e-11
.param r2a = 2.4e-14
.param al0a = 0.709
.param al1a = 0.00187
.param v1a = 0.37
.param betaa = 0.243
.param r0b = 2.07e-10
.param r1b = 1.25e-11
.param r2b = 2.4e-14
.param al0b = 0.709
.param al1b = 0.00187
.param v1b = 0.37
.param betab = 0.243
.param r0c = 2.07e-10
.param r1c = 1.25e-11
.param r2c = 2.4e-14
.param al0c = 0.709
.param al1c = 0.00187
.param v1c = 0.37
.param betac = 0.243
.param r0d = 2.07e-10
.param r1d = 1.25e-11
.param r2d = 2.4e-14
.param al0d = 0.709
.param al1d = 0.00187
.param v1d = 0.37
.param betad = 0.243
* ---- derived
.param tper = {1/fref}
.param tend = {ncyc/fref}
.param tspan = {td - ta}

VDD VDD 0 {vdd}
* the die's temperature (volts = degrees C), a PWL that the runner sets
Vtemp temp 0 pwl(0 0)

* ---- the reference: rising where fref*t - 1/2 is an integer, about 5 ps edges, 200 ohm. The 2 fF
* on ref and div is what makes the step shrink at their edges; it is switched off while pen is low,
* where the search only counts edges, so that the step stays near tcoarse there.
Bref refs 0 V = {vdd/2}*(1 + tanh(300*sin(2*pi*({fref}*time - 0.5))))
Rref refs ref 200
Sref ref refc pena 0 lcap
Cref refc 0 2f
.model lcap sw vt={vdd/2} vh=0.01 ron=1 roff=1e12

* ---- ring, buffer and divider; the band from the logic
.model lvco idl_vco ta={ta} tb={tb} tc={tc} td={td} iref={iref}
+ r0a={r0a} r1a={r1a} r2a={r2a} al0a={al0a} al1a={al1a} v1a={v1a} betaa={betaa}
+ r0b={r0b} r1b={r1b} r2b={r2b} al0b={al0b} al1b={al1b} v1b={v1b} betab={betab}
+ r0c={r0c} r1c={r1c} r2c={r2c} al0c={al0c} al1c={al1c} v1c={v1c} betac={betac}
+ r0d={r0d} r1d={r1d} r2d={r2d} al0d={al0d} al1d={al1d} v1d={v1d} betad={betad}
+ nn={nn} fref={fref} phi0=0.5 duty={duty} vdd={vdd} cvr={cvr} rout={rout}
Nvco vr div b0 b1 b2 b3 b4 temp eph 0 lvco
Sdiv div divc pena 0 lcap
Cdiv divc 0 2f

* ---- into the digital domain at vdd/2; every delay set (not the 1 ns default)
.model ladc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model land d_and(rise_delay=1e-15 fall_delay=1e-15)
.model lor d_or(rise_delay=1e-15 fall_delay=1e-15)
.model linv d_inverter(rise_delay=1e-15 fall_delay=1e-15)
.model lone d_pullup(load=0)
.model lff d_dff(clk_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15 fall_delay=1e-15 ic=0)
.model lpulse dac_bridge(out_low=0 out_high={vdd} t_rise=2e-12 t_fall=2e-12)
.model lbit dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
Aadc [ref div] [dref ddiv] ladc
Aone one lone

* ---- PFD: UP set by ref, DN by div, both reset trst after both are set, held in reset while
* pen is low
Apu one dref NULL prst up_d NULL lff
Apd one ddiv NULL prst dn_d NULL lff
Apb [up_d dn_d] pboth land
Apen pen npen linv
Apr [pboth npen] pres lor
Aprst pres prst lrst
.model lrst d_buffer(rise_delay=15e-12 fall_delay=1e-15)
Apump [up_d dn_d] [up dn] lpulse
* the pump at the kp written to KP (the logic's kp is that register): its charge slope per volt
* of (up - dn)/vdd into vr, and its steady charge q0 per cycle, each fitted at 0 and 105 C and
* linear in temperature between them
Bpump 0 vr I = ({ipa} + ({ipb} - {ipa})*v(temp)/105)*(v(up) - v(dn))/{vdd}
Bq0 0 vr I = {fref}*({q0a} + ({q0b} - {q0a})*v(temp)/105)

* ---- delta-sigma TDC (as model/idl_loop.cir), its two clocks gated by pen: during the search
* nothing reads the bit (the integral filter is held in reset) and its events would hold the
* steps short
Atr [dref pen] tref land
Atd [ddiv pen] tdiv land
Anor [tref tdiv dly] anyhigh lor
Alow anyhigh lowall linv
Asel bit lowall NULL NULL sel selb ldlatch
.model ldlatch d_dlatch(data_delay=1e-15 enable_delay=1e-15 set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15 fall_delay=1e-15 ic=0)
Am1 [sel tref] m1 land
Am2 [selb tdiv] m2 land
Amo [m1 m2] din lor
Adly din dly ltau
.model ltau d_buffer(rise_delay={tau} fall_delay={tau})
Aa1 [sel dly] a1 land
Aa2 [selb tref] a2 land
Aao [a1 a2] cha lor
Ab1 [selb dly] b1d land
Ab2 [sel tdiv] b2d land
Abo [b1d b2d] chb lor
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
Bint 0 vint I = 1e-6*((v(tpa) - v(tna))/{vdd} - {fref}*({zero0} + ({zero1} - {zero0})*v(temp)/105))
Cint vint 0 1e-15
Rint vint 0 1e12
.ic v(vint)=0
Acmpin [vint] [vpos] lcmpadc
.model lcmpadc adc_bridge(in_low=0 in_high=0 rise_delay=1e-15 fall_delay=1e-15)
Aq vpos cmpclk NULL NULL bit NULL lff

* ---- the logic: idl_ctrl in d_cosim, its bus driven from regs.txt (rst_n, we, address, data)
* Its ref clock is the reference a quarter period late (1 ns at 250 MHz), from a source and bridge
* of its own: d_cosim dropped the logic's ref edge whenever div's edge followed it within about a
* picosecond, as it does in lock (42 of about 1,000 cycles at tt, N = 24; a digital delay on dref
* lost far more), and a quarter period apart the two never meet while |e| stays under 1 ns
* (doc/notes/model-cosim-ref-edges.md). The logic's two clock domains meet only through its
* synchronisers, and the bus, set at ref's falling edges, is taken 3 ns after it changes and 1 ns
* before it changes again.
Breflg reflg 0 V = {vdd/2}*(1 + tanh(300*sin(2*pi*({fref}*time - 0.75))))
Aadclg [reflg] [dreflg] ladc
Aregs [rstn we ad7 ad6 ad5 ad4 ad3 ad2 ad1 ad0 wd15 wd14 wd13 wd12 wd11 wd10 wd9 wd8 wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0] lregs
.model lregs d_source(input_file="regs.txt")
Actl [wd15 wd14 wd13 wd12 wd11 wd10 wd9 wd8 wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 ad7 ad6 ad5 ad4 ad3 ad2 ad1 ad0 we bit rstn ddiv dreflg]
+ [rd12 rd11 rd10 rd9 rd8 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 calf lol lock pen
+  d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 g4 g3 g2 g1 g0] lctl
.model lctl d_cosim(simulation="build/cosim_ctrl/idl_ctrl_cosim.so" delay=10e-12)
Aband [g4 g3 g2 g1 g0] [b4 b3 b2 b1 b0] lbit
Acode [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] lbit
Aflag [pen] [pena] lbit

* ---- bias and DAC: I0 + Ilsb*code into vr, both piecewise linear in temperature; the code is
* summed on a 1 ohm node (1 V a code) from the bits' bridges
Gc0 0 codev c0 0 {1/vdd}
Gc1 0 codev c1 0 {2/vdd}
Gc2 0 codev c2 0 {4/vdd}
Gc3 0 codev c3 0 {8/vdd}
Gc4 0 codev c4 0 {16/vdd}
Gc5 0 codev c5 0 {32/vdd}
Gc6 0 codev c6 0 {64/vdd}
Gc7 0 codev c7 0 {128/vdd}
Gc8 0 codev c8 0 {256/vdd}
Gc9 0 codev c9 0 {512/vdd}
Rcode codev 0 1
Bdac 0 vr I = pwl(v(temp), {ta}, {i0a}, {tb}, {i0b}, {tc}, {i0c}, {td}, {i0d})
+ + pwl(v(temp), {ta}, {ilsba}, {tb}, {ilsbb}, {tc}, {ilsbc}, {td}, {ilsbd})*v(codev)

* ---- records: the band (1 V a band)
Gb0 0 bandv b0 0 {1/vdd}
Gb1 0 bandv b1 0 {2/vdd}
Gb2 0 bandv b2 0 {4/vdd}
Gb3 0 bandv b3 0 {8/vdd}
Gb4 0 bandv b4 0 {16/vdd}
Rband bandv 0 1

* ---- the step: 5 mV at 2 GHz on 1 fF while pen is high keeps the step near the model bench's
* 20 ps there (on its phase-step deck: 127,000 time points against 162,000 at a 20 ps largest
* step, e within 0.6 ps cycle by cycle), and leaves the search's steps long
Bstep vstep 0 V = 0.005*v(pena)/{vdd}*sin(2*pi*2e9*time)
Cstep vstep 0 1f

.options method=trap chgtol=1e-17 interp
.save v(eph) v(codev) v(bandv) v(pena) v(temp)
.tran {tper} {tend} {tper/2} {tcoarse}
.control
pre_osdi build/osdi/idl_vco.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let reached_end = time[length(time) - 1]
print reached_end
rusage totiter traniter tranpoints trancuttime
wrdata ctrl.dat v(eph) v(codev) v(bandv) v(pena) v(temp)
eprint lock lol calf rd12 rd11 rd10 rd9 rd8 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 > ctrl.evt
.endc
.end
