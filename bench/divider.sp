* InuDriftLock bench: output buffer and feedback divider (idl_buf, idl_divider) at tt
*
* A ring-like clock (a kit inverter supplied from vr and fed by a 0-to-vr pulse, with 4 fF of ring
* node load) drives the buffer's input; clk_out drives the kit's BUFx12f_ASAP7_75t_R plus 5 fF of
* wire, and the buffer's divider tap drives idl_divider, whose div drives a kit inverter plus 2 fF
* (the PFD and TDC inputs). For 5.0 and 6.3 GHz and N = 16, 20, 24 it prints div's period, its high
* time and duty, the count of input cycles per div period, clk_out's duty and the buffer's and the
* divider's supply power, each as `name = number`, and whether each run reached its end time.
* It exits with status 1 when a run falls short of its end time or a measurement fails.
*
* Run from a work folder holding a .spiceinit (set num_threads=1, set ng_nomodcheck, the osdi
* line) and kit_cells.sp: BUFx12f_ASAP7_75t_R and INVx2_ASAP7_75t_R with their PM_ subcircuits,
* copied from the kit's asap7sc7p5t_28_R.sp with devices renamed M... to N... and W= dropped.
* The command is in the divider's run record (InuDriftLock: divider run at tt).
*
* Start: `uic` (power-up from all nodes at 0 V). The operating point of the self-biased buffer
* feeding the divider does not converge for some codes (see the note on the buffer's operating
* point), so each run starts from power-up and measures after 3 ns plus two div periods.

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include kit_cells.sp
.include ../analog/idl_buf.sp
.include ../analog/idl_div23_tspc.sp
.include ../analog/idl_div23.sp
.include ../analog/idl_divider.sp
.temp 25
.param vdd=0.7 cwire=0.15f cscale=1 rscale=1 nratio=20
.param vr=0.5 fmhz=5000 nn=20
.csparam vdd_cs={vdd}
.param fck={fmhz*1e6} code={nn-16}
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* supplies: the buffer and the divider on separate sources for their power
Vddb VDDB 0 {vdd}
Vddd VDDD 0 {vdd}
Vddk VDDK 0 {vdd}
Vss VSS 0 0
Vr vr 0 {vr}

* ring-like clock: 20 ps edges into a kit inverter on vr, 4 fF of ring node load
Vck pin 0 pulse(0 {vr} 0 20p 20p {0.5/fck-20p} {1/fck})
Xdrv VSS vr pin ring INVx2_ASAP7_75t_R
Cring ring 0 4f

* device under test
Xbuf VDDB VSS ring clk_out odiv idl_buf
Xdiv VDDD VSS odiv p0 p1 p2 p3 div idl_divider

* loads: clk_out into BUFx12f plus 5 fF of wire; div into a kit inverter plus 2 fF
Xroot VSS VDDK clk_out root BUFx12f_ASAP7_75t_R
Cclk clk_out 0 5f
Croot root 0 10f
Xdl VSS VDDK div divl INVx2_ASAP7_75t_R
Cdiv div 0 2f
Cdivl divl 0 1f

* divider code, from the logic's register (static during a run)
Vp0 p0 0 {b0*vdd}
Vp1 p1 0 {b1*vdd}
Vp2 p2 0 {b2*vdd}
Vp3 p3 0 {b3*vdd}

.control
set num_threads=1
let nfail = 0
foreach fm 5000 6300
  foreach n 16 20 24
    alterparam fmhz = $fm
    alterparam nn = $n
    reset
    let fck = $fm*1e6
    let tdiv = $n/fck
    let tset = 3e-9 + 2*tdiv
    * stop time rounded up to whole ps, so the value passed to tran is exact
    let tstop = ceil((tset + 3.3*tdiv)*1e12)*1e-12
    * 2 ps maximum step: 100 steps of a 5 GHz cycle, 79 of 6.3 GHz
    tran 0.5p $&tstop 0 2p uic
    let tl = time[length(time)-1]
    if tl < tstop - 0.5e-12
      echo "run_failed n=$n f=$fm MHz: stopped at $&tl s"
      let nfail = nfail + 1
    end
    let vh = vdd_cs/2
    * sentinels: a failed meas keeps these values and is flagged below
    let td1 = -1
    let td3 = -1
    let tf1 = -1
    let to1 = -1
    let to11 = -1
    let tof = -1
    meas tran td1 when v(div)=$&vh rise=1 td=$&tset
    meas tran td3 when v(div)=$&vh rise=3 td=$&tset
    meas tran tf1 when v(div)=$&vh fall=1 td=$&td1
    meas tran to1 when v(clk_out)=$&vh rise=1 td=$&tset
    meas tran to11 when v(clk_out)=$&vh rise=11 td=$&tset
    meas tran tof when v(clk_out)=$&vh fall=1 td=$&to1
    meas tran ib avg i(Vddb) from=$&tset to=$&tstop
    meas tran id avg i(Vddd) from=$&tset to=$&tstop
    if (td1 < 0) | (td3 < 0) | (tf1 < 0) | (to1 < 0) | (to11 < 0) | (tof < 0)
      echo "meas_failed n=$n f=$fm MHz"
      let nfail = nfail + 1
    end
    let per = (td3 - td1)/2
    let hi = tf1 - td1
    let pero = (to11 - to1)/10
    let per_ps = per*1e12
    let hi_ps = hi*1e12
    let duty_pct = 100*hi/per
    let ncount = per*fck
    let duty_out_pct = 100*(tof - to1)/pero
    let pbuf_uw = -ib*vdd_cs*1e6
    let pdiv_uw = -id*vdd_cs*1e6
    let tend_ns = tl*1e9
    echo "div_period_ps_n{$n}_{$fm}mhz = $&per_ps"
    echo "div_cycles_n{$n}_{$fm}mhz = $&ncount"
    echo "div_high_ps_n{$n}_{$fm}mhz = $&hi_ps"
    echo "div_duty_pct_n{$n}_{$fm}mhz = $&duty_pct"
    echo "clk_out_duty_pct_n{$n}_{$fm}mhz = $&duty_out_pct"
    echo "buf_power_uw_n{$n}_{$fm}mhz = $&pbuf_uw"
    echo "div_power_uw_n{$n}_{$fm}mhz = $&pdiv_uw"
    echo "tend_ns_n{$n}_{$fm}mhz = $&tend_ns"
  end
end
echo "failed_runs = $&nfail"
if nfail > 0
  quit 1
end
quit 0
.endc
.end
