* InuDriftLock jitter budget: the ring's impulse sensitivity, from small charge kicks in one transient.
* The ring (idl_ring) at one band and code, fed by the bias mirror (idl_bias) and the integral DAC
* (idl_dac), loaded by the output buffer (idl_buf), the kit's BUFx12f on clk_out and the divider's
* first cell on odiv, as in the tuning bench. Short current pulses (isf_kicks.inc, written by
* model/idl_budget.py) put a small charge into stage node o1 at many phases of the cycle and into
* the supply node vr at a few; the edges of o1, o2 and o3 before and after each kick give the phase
* each kick moves (model/idl_budget.py). The runner sets every .param line below and the two
* .include lines of the corner (signoff's header and netlist); the corner's header sets vdd, cscale,
* rscale, cwire and wires.
.include HEADER
.include NETLIST
.param bb0=0 bb1=0 bb2=0 bb3=0 bb4=0
.param dd0=0 dd1=0 dd2=0 dd3=0 dd4=0 dd5=0 dd6=0 dd7=0 dd8=0 dd9=0
.param tstop=30n tmax=1p vvr=0.45
Vdd VDD 0 {vdd}
* iref: 10 uA sourced from VDD through a bench PMOS mirror (a real source impedance)
Iset pbr 0 10u
Nbr1 pbr pbr VDD VDD pmos_lvt nfin=4 l=40n
Nbr2 iref pbr VDD VDD pmos_lvt nfin=4 l=40n
Xbias VDD 0 iref vr_s vbp vbn idl_bias
Xdac VDD 0 vbp vr_s d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 idl_dac
* ammeter: the ring's current, bias I0 plus DAC
Vir vr_s vr 0
Xring vr 0 b0 b1 b2 b3 b4 o1 o2 o3 idl_ring
* static band and code bits, each from a rail through 1 kohm (a real source impedance)
Vb0 b0s 0 {bb0*vdd}
Rb0 b0s b0 1k
Vb1 b1s 0 {bb1*vdd}
Rb1 b1s b1 1k
Vb2 b2s 0 {bb2*vdd}
Rb2 b2s b2 1k
Vb3 b3s 0 {bb3*vdd}
Rb3 b3s b3 1k
Vb4 b4s 0 {bb4*vdd}
Rb4 b4s b4 1k
Vd0 d0s 0 {dd0*vdd}
Rd0 d0s d0 1k
Vd1 d1s 0 {dd1*vdd}
Rd1 d1s d1 1k
Vd2 d2s 0 {dd2*vdd}
Rd2 d2s d2 1k
Vd3 d3s 0 {dd3*vdd}
Rd3 d3s d3 1k
Vd4 d4s 0 {dd4*vdd}
Rd4 d4s d4 1k
Vd5 d5s 0 {dd5*vdd}
Rd5 d5s d5 1k
Vd6 d6s 0 {dd6*vdd}
Rd6 d6s d6 1k
Vd7 d7s 0 {dd7*vdd}
Rd7 d7s d7 1k
Vd8 d8s 0 {dd8*vdd}
Rd8 d8s d8 1k
Vd9 d9s 0 {dd9*vdd}
Rd9 d9s d9 1k
* the ring's loads: the buffer, the clock tree's root on clk_out, the divider's TSPC cell on odiv
Xbuf VDD 0 o3 clk_out odiv idl_buf
Xck 0 VDD clk_out ck_root BUFx12f_ASAP7_75t_R
Cck clk_out 0 {5f*cscale}
Cck_root ck_root 0 {5f*cscale}
Xdv VDD 0 odiv 0 0 dv_mod dv_o idl_div23_tspc
Cdv_o dv_o 0 {1f*cscale}
Cdv_mod dv_mod 0 {1f*cscale}
* the kicks: Iko into o1 and Ikv into vr, triangular pulses of a stated charge
.include isf_kicks.inc
* start the ring from a defined state: o1 held low in the operating point, then released; vr held
* at its running value (the ring's law at the loop's current) in the operating point, so that I0's
* and the DAC's gate filters (tens of microseconds) start settled: a ring held still sits about
* 0.13 V higher, and that step would couple into the filtered gates and last the whole run
.ic v(o1)=0 v(vr)={vvr}
* 100 pS from every node to ground (70 pA at most) lets the operating point converge through the
* buffer's self-biased chain (the tuning bench's note on its operating point)
.options rshunt=1e10 method=trap
.tran {tmax} {tstop} 0 {tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let reached_end = time[length(time) - 1]
print reached_end
wrdata isf.dat v(o1) v(o2) v(o3) v(vr) i(Vir)
.endc
.end
