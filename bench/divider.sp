* InuDriftLock bench: output buffer and feedback divider (idl_buf, idl_divider), one run
*
* A ring-like clock (a kit inverter supplied from vr and fed by a 0-to-vr pulse, with 4 fF of ring
* node load) drives the buffer's input; clk_out drives the kit's BUFx12f_ASAP7_75t_R plus 5 fF of
* wire, and the buffer's divider tap odiv clocks idl_divider, whose div drives a kit inverter plus
* 2 fF (the PFD's and TDC's inputs). One run at one ratio nn and one input frequency fmhz: it
* starts from power-up (`uic`) and runs tset (1 ns for the buffer's self-bias, then one div
* period) plus nper + 1.3 div periods. It writes time, odiv, div and clk_out to divider.dat for the
* count (bench/channels.py counts odiv's rising edges in each div period), and prints the end
* time, div's first high time and period after tset, and the divider's and buffer's supply power,
* each as `name = number`. It exits with status 1 when the run falls short of its end time.
*
* By hand (tt, N = 20, 5 GHz): from a work folder holding a .spiceinit (set num_threads=1, set
* ng_nomodcheck, the osdi line for bsimcmg.osdi) and kit_cells.sp (BUFx12f_ASAP7_75t_R and
* INVx2_ASAP7_75t_R with their PM_ subcircuits, devices renamed M... to N... and W= dropped),
* `ngspice -b ../bench/divider.sp`. `make channels` (bench/channels.py) writes a copy of this deck
* for each corner and ratio, changing only the lines marked `set by channels.py` and the clock.
*
* Numerics (InuDriftLock: tooling notes, the time step on ASAP7): trap with chgtol at node scale
* (a tenth of 0.15 fF x 0.7 V), so the step shrinks at each edge by itself, and a largest step
* tmax of 10 ps; checked against a 2 ps run (InuDriftLock: divider channels run record).

* set by channels.py: the corner's models, the include paths, the temperature and the .param lines
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include kit_cells.sp
.include ../analog/idl_buf.sp
.include ../analog/idl_div23_tspc.sp
.include ../analog/idl_div23.sp
.include ../analog/idl_divider.sp
.temp 25
.param vdd=0.7 cwire=0.15f wires=1 cscale=1 rscale=1 $ set by channels.py: the corner
.param vr=0.43 $ set by channels.py: the ring's supply (tuning bench, tt: 0.428 to 0.439 V in every band)
.param fmhz=5000 nn=20 nper=4 tmax=10p $ set by channels.py: input frequency, ratio, counted periods, largest step
.options method=trap chgtol=1e-17
.param fck={fmhz*1e6} tdiv={nn/(fmhz*1e6)}
.param tset={1n + tdiv} tstop={ceil((1n + tdiv + (nper + 1.3)*tdiv)*1e12)*1e-12} $ set by channels.py
.param code={nn-16}
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
.csparam vdd_cs={vdd}
.csparam tset_cs={tset}
.csparam tstop_cs={tstop}
.csparam tmax_cs={tmax}

* supplies: the buffer and the divider on separate sources for their power
Vddb VDDB 0 {vdd}
Vddd VDDD 0 {vdd}
Vddk VDDK 0 {vdd}
Vss VSS 0 0
Vr vr 0 {vr}

* ring-like clock: 20 ps edges into a kit inverter on vr, 4 fF of ring node load (channels.py
* replaces the Vck line by a piecewise-linear clock of the same edges that steps its frequency)
Vck pin 0 pulse(0 {vr} 0 20p 20p {0.5/fck-20p} {1/fck})
Xdrv VSS vr pin ring INVx2_ASAP7_75t_R
Cring ring 0 {4f*cscale}

* device under test
Xbuf VDDB VSS ring clk_out odiv idl_buf
Xdiv VDDD VSS odiv p0 p1 p2 p3 div idl_divider
Cw_odiv odiv 0 {cwire*cscale*wires}

* loads: clk_out into BUFx12f plus 5 fF of wire; div into a kit inverter plus 2 fF
Xroot VSS VDDK clk_out root BUFx12f_ASAP7_75t_R
Cclk clk_out 0 {5f*cscale}
Croot root 0 {10f*cscale}
Xdl VSS VDDK div divl INVx2_ASAP7_75t_R
Cdiv div 0 {2f*cscale}
Cdivl divl 0 {1f*cscale}

* divider code p[3:0] = N - 16, from the logic's register (static during a run): each bit from a
* kit inverter whose input is the bit's complement (full-swing CMOS level, a real driver)
Vpi0 pi0 0 {(1-b0)*vdd}
Vpi1 pi1 0 {(1-b1)*vdd}
Vpi2 pi2 0 {(1-b2)*vdd}
Vpi3 pi3 0 {(1-b3)*vdd}
Xp0 VSS VDDK pi0 p0 INVx2_ASAP7_75t_R
Xp1 VSS VDDK pi1 p1 INVx2_ASAP7_75t_R
Xp2 VSS VDDK pi2 p2 INVx2_ASAP7_75t_R
Xp3 VSS VDDK pi3 p3 INVx2_ASAP7_75t_R

.control
set num_threads=1
set wr_vecnames
option numdgt=12
tran 0.5p $&tstop_cs 0 $&tmax_cs uic
wrdata divider.dat v(odiv) v(div) v(clk_out)
let tl = time[length(time)-1]
let tend_ns = tl*1e9
echo "tend_ns = $&tend_ns"
if tl < tstop_cs - 0.5e-12
  echo "run_failed: stopped at $&tl s, before $&tstop_cs s"
  quit 1
end
let vh = vdd_cs/2
let td1 = -1
let td2 = -1
let tf1 = -1
meas tran td1 when v(div)=$&vh rise=1 td=$&tset_cs
meas tran td2 when v(div)=$&vh rise=2 td=$&tset_cs
meas tran tf1 when v(div)=$&vh fall=1 td=$&td1
meas tran ib avg i(Vddb) from=$&tset_cs to=$&tstop_cs
meas tran id avg i(Vddd) from=$&tset_cs to=$&tstop_cs
if (td1 < 0) | (td2 < 0) | (tf1 < 0)
  echo "meas_failed: no div edges after tset"
  quit 1
end
let per_ps = (td2 - td1)*1e12
let hi_ps = (tf1 - td1)*1e12
let pbuf_uw = -ib*vdd_cs*1e6
let pdiv_uw = -id*vdd_cs*1e6
echo "div_period_ps = $&per_ps"
echo "div_high_ps = $&hi_ps"
echo "buf_power_uw = $&pbuf_uw"
echo "div_power_uw = $&pdiv_uw"
quit 0
.endc
.end
