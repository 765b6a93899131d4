* idl_tdc_cp: the delta-sigma TDC's charge-pump integrator.
* Driven by the non-overlap pulses only (design review R2): UP sources Ip into vint for the width
* of up, DN sinks Ip from vint for the width of dn, so a source's mismatch scales only the short
* pulse and 2% costs about tau x 1% = 0.4 ps (estimate). Current steering: each source runs all the time and
* is switched between vint and vcm, so its drain stays near vcm and no charge is dumped into vint
* when it is switched (a source turned off would pull its drain to the rail and dump, by estimate,
* 0.1 fC, 5 ps of pulse, at every turn-on). vcm is the comparator's reference and the steered
* current's return; it is made outside this cell.
* Idle currents that cancel (design review L6): both sources run all the time and, between pulses,
* both are steered into vcm, so any difference of UP and DN flows into vcm's reference. Under the
* loop's own bias (idl_bias: about 3 uA a fin on vbp, 5 uA a fin on vbn, both set by mirror ratios
* from iref) UP is 5 PMOS fins and DN 3 NMOS fins, 15 uA each, so the idle currents cancel to the
* mirrors' drain-voltage error (a few per cent) and UP and DN deliver equal charge per ps of pulse.
* (The first cut's 4 + 4 fins gave 12 uA against 20 uA; vcm's divider took the 8 uA and fell to
* 0.14 V, the DN sink left saturation: the note on the TDC's common-mode level.)
* Cint = 30 fF: a pulse of tau = 40 ps of 15 uA moves vint 20 mV (the comparator decides 5 mV), and
* the largest step inside +-tau (2 tau = 80 ps) 40 mV, so vint stays within about 50 mV of vcm
* while |e| < tau (swing limit 150 mV).
.subckt idl_tdc_cp VDD VSS up dn vbp vbn vint vcm
* Sources: the bias block's unit devices (1 fin, l = 20n), sized for equal currents under its bias.
Npsrc xp vbp VDD VDD pmos_lvt nfin=5 l=20n $ UP source, 5 x 3 uA = 15 uA (vbp's PMOS unit: 3 uA a fin)
Nnsrc xn vbn VSS VSS nmos_lvt nfin=3 l=20n $ DN sink, 3 x 5 uA = 15 uA (vbn's NMOS unit: 5 uA a fin)
* Switch drivers and steering switches. Each side's vcm switch is driven one inverter stage
* before its vint switch: at the pulse's start the vcm switch opens one stage (about 5 ps) before
* the vint switch closes, and the charge the source gathers on its drain meanwhile goes into vint
* when it closes; at the end the vcm switch closes one stage before the vint switch opens. The
* two sides thus add the same small extension to every pulse (it adds to tau, not to the zero).
* UP: vcm switch from up itself, vint switch from upb (one stage).
Nnu1 upb up VSS VSS nmos_lvt nfin=2 l=20n $ UP driver; N/P fins trimmed so UP and DN charge match
Npu1 upb up VDD VDD pmos_lvt nfin=2 l=20n $ equal fins
* DN: vcm switch from dnb (one stage), vint switch from dnd (two stages).
Nnd1 dnb dn VSS VSS nmos_lvt nfin=2 l=20n $ DN driver, first stage
Npd1 dnb dn VDD VDD pmos_lvt nfin=2 l=20n $ equal fins
Nnd2 dnd dnb VSS VSS nmos_lvt nfin=2 l=20n $ DN driver, second stage
Npd2 dnd dnb VDD VDD pmos_lvt nfin=2 l=20n $ equal fins
* Switches: 2 fins; with vint and vcm near VDD/2 each has about 0.35 V of gate drive.
Npsw1 xp upb vint VDD pmos_lvt nfin=2 l=20n $ UP into vint while up is high
Npsw2 xp up vcm VDD pmos_lvt nfin=2 l=20n $ UP into vcm while up is low
Nnsw1 xn dnd vint VSS nmos_lvt nfin=2 l=20n $ DN from vint while dn is high
Nnsw2 xn dnb vcm VSS nmos_lvt nfin=2 l=20n $ DN from vcm while dn is low
* Dummy: dn sees the same gate load as up (which also drives Npsw2), so the gate's two NOR3 match.
Npdum dumx dn vcm VDD pmos_lvt nfin=2 l=20n $ copy of Npsw2 (gate load on dn); its drain dumx goes nowhere
* Integrating capacitor.
Cint vint VSS {30f*cscale} $ 20 mV for a 40 ps pulse of 15 uA
* vint's DC level: without a path to vcm, the switches' leakage alone set vint at the operating
* point (0.06 V at tt, 290 mV under vcm: every bit 0 for the first dozen cycles). 10 Mohm to vcm
* puts the operating point at vcm and costs nothing in operation: RC = 0.3 us is 75 cycles, and a
* mean deviation of 10 mV leaks 4 aC a cycle, 0.3 ps of e against the pump's 15 uA.
Rlk vint vcm {10meg*rscale} $ DC path to vcm: vint starts at vcm
Cw_xp xp VSS {cwire*cscale}
Cw_xn xn VSS {cwire*cscale}
Cw_upb upb VSS {cwire*cscale}
Cw_dnb dnb VSS {cwire*cscale}
Cw_dnd dnd VSS {cwire*cscale}
Cw_dumx dumx VSS {cwire*cscale}
.ends idl_tdc_cp
