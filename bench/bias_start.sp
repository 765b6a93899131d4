* InuDriftLock bench: the bias's start after power-up (idl_bias and idl_dac), one run
*
* VDD and iref rise together from 0 in tramp (100 ns), with every node at 0 (`uic`: the power-up
* state); vr is held by a source at the running ring's value for the corner (it rises with VDD),
* so that I0 and the DAC each feed an ammeter into one fixed node. bench/bias_start.py's check
* run puts in the source's place a load that, like the ring, lets vr rise with the current (an
* NMOS diode of 200 fins and the ring's 200 fF), so that vr's rise couples into I0's gate as it
* would in the IP. The DAC's code is the band
* search's mid code (512, every bit from a level that rises with VDD, as the logic's reset
* drives it). I0's gate vb0 starts at VDD (Cf0 sits on VDD: I0 off) and reaches its operating
* point through Rf0 (100 kohm, 25 pF: 2.5 us at tt, 3.3 us at ss with rscale and cscale); the
* DAC's vbd through Rbd (100 kohm, 5 pF). The run lasts tstop (100 us, 30 time constants at ss).
*
* It prints, each as `name = number`: the final I0, DAC current and one DAC step (the DAC's final
* current over its code), and the time from the ramp's start after which I0, the DAC and their
* sum (the ring's current) stay within one DAC step of their final value (t_*_1lsb_us), within
* ten steps (t_*_10lsb_us) and within 1% (t_*_1pct_us); vr's final value; the change of each
* current over the run's last
* 10 us, in DAC steps (tail_*_lsb: the final value is taken as settled only when it is far below
* one step); the run's end time. A time is that of the last crossing of the band's edge, so a
* current that overshoots and comes back is read at its return. `run_end` is the last line.
*
* By hand (tt, 25 C): from a work folder holding a .spiceinit (set num_threads=1, set
* ng_nomodcheck, the osdi line for bsimcmg.osdi), `ngspice -b ../bench/bias_start.sp`.
* `make bias-start` (bench/bias_start.py) writes a copy of this deck for each corner and
* temperature, changing only the lines marked `set by bias_start.py`.
*
* Numerics: trap, the largest step tmax (20 ns, 165 steps a time constant at tt) so that each
* crossing time is read to well under 0.1 us; nothing in the deck switches after the ramp.

* set by bias_start.py: the corner's models, the include paths, the temperature and the .param lines
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../analog/idl_bias.sp
.include ../analog/idl_dac.sp
.temp 25
.param vdd=0.7 cwire=0.15f wires=1 cscale=1 rscale=1 $ set by bias_start.py: the corner
.param vrun=0.440 $ set by bias_start.py: vr held at the running ring's value (tuning bench, the point nearest 6 GHz)
.param code=512 tramp=100n tstop=100u tmax=20n $ set by bias_start.py: the DAC's code, the ramp, the run's length, largest step
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)} b7={floor(code/128)-2*floor(code/256)}
.param b8={floor(code/256)-2*floor(code/512)} b9={floor(code/512)}
.csparam code_cs={code}
.csparam tstop_cs={tstop}
.options method=trap

* supply and reference current, from 0 together (a power-up)
Vdd VDD 0 pwl(0 0 {tramp} {vdd})
* iref: 10 uA sourced from VDD through the bench's PMOS mirror, as the tuning bench's (a real
* source impedance); its set current rises with VDD
Iset pbr 0 pwl(0 0 {tramp} 10u)
Nbr1 pbr pbr VDD VDD pmos_lvt nfin=4 l=40n
Nbr2 iref pbr VDD VDD pmos_lvt nfin=4 l=40n

* devices under test: I0 and the DAC into vr through one ammeter each
Xbias VDD 0 iref vi0 vbp vbn idl_bias
Xdac VDD 0 vbp vid d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 idl_dac
Vi0 vi0 vr 0
Vid vid vr 0
Vr vr 0 pwl(0 0 {tramp} {vrun}) $ set by bias_start.py: vr held, or a load in its place
Cw_vbp vbp 0 {cwire*cscale*wires}
Cw_vbn vbn 0 {cwire*cscale*wires}

* the code's bits: each a level that rises with VDD (1) or stays at 0
Vd0 d0 0 pwl(0 0 {tramp} {b0*vdd})
Vd1 d1 0 pwl(0 0 {tramp} {b1*vdd})
Vd2 d2 0 pwl(0 0 {tramp} {b2*vdd})
Vd3 d3 0 pwl(0 0 {tramp} {b3*vdd})
Vd4 d4 0 pwl(0 0 {tramp} {b4*vdd})
Vd5 d5 0 pwl(0 0 {tramp} {b5*vdd})
Vd6 d6 0 pwl(0 0 {tramp} {b6*vdd})
Vd7 d7 0 pwl(0 0 {tramp} {b7*vdd})
Vd8 d8 0 pwl(0 0 {tramp} {b8*vdd})
Vd9 d9 0 pwl(0 0 {tramp} {b9*vdd})

.save i(vi0) i(vid) v(xbias.vb0) v(xdac.vbd) v(vbp) v(vr)
.tran {tmax} {tstop} 0 {tmax} uic

.control
set num_threads=1
run
let tlast = time[length(time) - 1]
let i0 = i(vi0)
let idac = i(vid)
let isum = i0 + idac
let n = length(time)
let i0f = i0[n - 1]
let idacf = idac[n - 1]
let isumf = isum[n - 1]
let lsb = idacf / code_cs
* the change over the run's last 10 us, in DAC steps
let t10 = tstop_cs - 10u
meas tran i0_10 find i(vi0) at=$&t10
meas tran idac_10 find i(vid) at=$&t10
let tail_i0 = abs(i0f - i0_10) / lsb
let tail_dac = abs(idacf - idac_10) / lsb
let tail_sum = abs(isumf - i0_10 - idac_10) / lsb
* distance from the final value, less the band's half width: crosses 0 for the last time when
* the current enters the band for good
let e0_1 = abs(i0 - i0f) - lsb
let ed_1 = abs(idac - idacf) - lsb
let es_1 = abs(isum - isumf) - lsb
let e0_10 = abs(i0 - i0f) - 10 * lsb
let ed_10 = abs(idac - idacf) - 10 * lsb
let es_10 = abs(isum - isumf) - 10 * lsb
let e0_p = abs(i0 - i0f) - 0.01 * i0f
let ed_p = abs(idac - idacf) - 0.01 * idacf
let es_p = abs(isum - isumf) - 0.01 * isumf
meas tran t_i0_1 when e0_1=0 cross=last
meas tran t_dac_1 when ed_1=0 cross=last
meas tran t_sum_1 when es_1=0 cross=last
meas tran t_i0_10 when e0_10=0 cross=last
meas tran t_dac_10 when ed_10=0 cross=last
meas tran t_sum_10 when es_10=0 cross=last
meas tran t_i0_p when e0_p=0 cross=last
meas tran t_dac_p when ed_p=0 cross=last
meas tran t_sum_p when es_p=0 cross=last
let i0_ma = i0f * 1e3
let idac_ua = idacf * 1e6
let lsb_na = lsb * 1e9
let tend_us = tlast * 1e6
let vrf = v(vr)[n - 1]
echo "vr_final_v = $&vrf"
echo "i0_final_ma = $&i0_ma"
echo "dac_final_ua = $&idac_ua"
echo "lsb_na = $&lsb_na"
let x = t_i0_1 * 1e6
echo "t_i0_1lsb_us = $&x"
let x = t_dac_1 * 1e6
echo "t_dac_1lsb_us = $&x"
let x = t_sum_1 * 1e6
echo "t_sum_1lsb_us = $&x"
let x = t_i0_10 * 1e6
echo "t_i0_10lsb_us = $&x"
let x = t_dac_10 * 1e6
echo "t_dac_10lsb_us = $&x"
let x = t_sum_10 * 1e6
echo "t_sum_10lsb_us = $&x"
let x = t_i0_p * 1e6
echo "t_i0_1pct_us = $&x"
let x = t_dac_p * 1e6
echo "t_dac_1pct_us = $&x"
let x = t_sum_p * 1e6
echo "t_sum_1pct_us = $&x"
let x = tail_i0
echo "tail_i0_lsb = $&x"
let x = tail_dac
echo "tail_dac_lsb = $&x"
let x = tail_sum
echo "tail_sum_lsb = $&x"
echo "tend_us = $&tend_us"
echo run_end
.endc
.end
