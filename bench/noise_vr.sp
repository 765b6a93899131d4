* InuDriftLock jitter budget: the noise current into the ring's supply node vr from the bias mirror
* (idl_bias, its iref from the bench's mirror), the integral DAC (idl_dac at the loop's code) and the
* proportional pump (idl_pump, nu as in idl_pll), with vr held at its operating point by Vvr. The
* current through Vmv is turned into the output voltage by H1 (1 V/A, noiseless): the output density
* in V/sqrt(Hz) is the short-circuit noise current into vr in A/sqrt(Hz), device by device. pon = 1
* turns the pump's UP and DN on together (as in the PFD's reset pulse, when both conduct), pon = 0
* holds both off; the runner (model/idl_budget.py) runs both and sets every .param line below.
* KLU is not selected (it breaks .noise).
.include HEADER
.include NETLIST
.param dd0=0 dd1=0 dd2=0 dd3=0 dd4=0 dd5=0 dd6=0 dd7=0 dd8=0 dd9=0
.param kp0=0 kp1=1 pon=0 vvr=0.45 nu=4
Vdd VDD 0 {vdd}
* iref: 10 uA sourced from VDD through a bench PMOS mirror (a real source impedance)
Iset pbr 0 10u
Nbr1 pbr pbr VDD VDD pmos_lvt nfin=4 l=40n
Nbr2 iref pbr VDD VDD pmos_lvt nfin=4 l=40n
Xbias VDD 0 iref vr vbp vbn idl_bias
Xdac VDD 0 vbp vr d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 idl_dac
Xpump VDD 0 up dnb vbp vbn kp0 kp1 vr idl_pump nu={nu}
Cw_vbp vbp 0 {cwire*cscale*wires}
Cw_vbn vbn 0 {cwire*cscale*wires}
Vvr vrs 0 {vvr}
Vmv vrs vr 0
H1 hout 0 Vmv 1
* static control pins, each from a rail through 1 kohm (a real source impedance)
Vup ups 0 {pon*vdd}
Rup ups up 1k
Vdnb dnbs 0 {(1-pon)*vdd}
Rdnb dnbs dnb 1k
Vk0 kp0s 0 {kp0*vdd}
Rk0 kp0s kp0 1k
Vk1 kp1s 0 {kp1*vdd}
Rk1 kp1s kp1 1k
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
* the .noise analysis's input source (its input-referred figures are not used)
Vin vin 0 0 ac 1
Rin vin 0 1k
.noise v(hout) Vin dec 5 1e3 1e11 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print i(Vmv)
run
setplot noise1
wrdata noise_vr.dat all
.endc
.end
