* idl_tdc_cp: the delta-sigma TDC's charge-pump integrator.
* Driven by the non-overlap pulses only (design review R2): UP sources Ip into vint for the width
* of up, DN sinks Ip from vint for the width of dn, so only the short pulses carry the sources'
* difference. Current steering: each source runs all the time and is switched between vint and
* vcm, so its drain stays near vcm and no charge is dumped into vint when it is switched (a source
* turned off would pull its drain to the rail and dump, by estimate, 0.1 fC, 5 ps of pulse, at
* every turn-on). vcm is the comparator's reference and the steered currents' return.
* UP and DN equal by construction: between pulses both sources are steered into vcm, and nothing
* else returns DC current there (no divider: idl_tdc), so the DN sink's gate is vcm itself. vcm
* settles where the sink takes exactly the UP source's current: a diode fed by the UP source, with
* the steering switch in its drain. Kirchhoff's law at vcm makes the idle currents equal whatever
* the devices' thresholds, and the pulses are made by the same two devices at the same gates, so
* the bias mirrors' and the sources' mismatch (about 5 of the 6.7 ps sigma of offset at tt with the
* sink on vbn: doc/notes/offset-tdc-mismatch.md) drops out; what is left is the difference
* between idle and pulse conditions (vint against vcm on the drains) and the timing path (offset
* bench, 3 sigma: 5.2 / 8.2 / 4.0 ps at tt / ss / ff, doc/runs/offset.md).
* vcm is then the sink's Vgs at 3.75 uA a fin: its size sets vcm near VDD/2 at every corner
* (ASAP7 lvt, 15 uA from the UP source: 4 fins at l=40n gave vcm - VDD/2 = -3, +19, -32 mV at tt,
* ss, ff, operating points by hand; 3 fins at l=20n gave -13, +7, -41 mV, 2 fins +17, +43, -15 mV).
* vbn is not used here any more (the port list of idl_tdc keeps it).
* Cint = 30 fF: a pulse of tau = 40 ps of 15 uA moves vint 20 mV (the comparator decides 5 mV), and
* the largest step inside +-tau (2 tau = 80 ps) 40 mV, so vint stays within about 50 mV of vcm
* while |e| < tau (swing limit 150 mV).
.subckt idl_tdc_cp VDD VSS up dn vbp vint vcm
* Sources. UP: the bias block's PMOS unit (1 fin, l=20n, as its diode, so the ratio holds). DN: a
* diode through vcm, its current set by the UP source; its size sets only vcm's level.
Npsrc xp vbp VDD VDD pmos_lvt nfin=5 l=20n $ UP source, 5 x 3 uA = 15 uA (vbp's PMOS unit: 3 uA a fin)
Nnsrc xn vcm VSS VSS nmos_lvt nfin=4 l=40n $ DN sink, gate on vcm: takes UP's 15 uA; 4 fins, l=40n put vcm near VDD/2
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
Cw_xp xp VSS {cwire*cscale*wires}
Cw_xn xn VSS {cwire*cscale*wires}
Cw_upb upb VSS {cwire*cscale*wires}
Cw_dnb dnb VSS {cwire*cscale*wires}
Cw_dnd dnd VSS {cwire*cscale*wires}
Cw_dumx dumx VSS {cwire*cscale*wires}
.ends idl_tdc_cp
