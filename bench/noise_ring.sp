* InuDriftLock jitter budget: the ring's device noise at one point of its cycle.
* ngspice has no periodic noise analysis, so the ring is held at one bias point of its cycle (o1,
* o2, o3 and vr each held by a source at the value the transient had at that phase; the runner,
* model/idl_budget.py, sets them) and .noise gives each device's noise current into o1: the current
* through Vm1 is turned into the output voltage by H1 (1 V/A, noiseless), so the output density in
* V/sqrt(Hz) is the short-circuit noise current into o1 in A/sqrt(Hz). Stage 1 (Nmp1, Nmn1 and the
* band switches on o1) is read; the other stages are the same devices at a third of a cycle apart.
* KLU is not selected (it breaks .noise).
.include HEADER
.include NETLIST
.param bb0=0 bb1=0 bb2=0 bb3=0 bb4=0
.param vo1=0.2 vo2=0.2 vo3=0.2 vvr=0.45
Xring vr 0 b0 b1 b2 b3 b4 o1 o2 o3 idl_ring
Vvr vr 0 {vvr}
Vo1 o1s 0 {vo1}
Vm1 o1s o1 0
Vo2 o2 0 {vo2}
Vo3 o3 0 {vo3}
Vb0 b0 0 {bb0*vdd}
Vb1 b1 0 {bb1*vdd}
Vb2 b2 0 {bb2*vdd}
Vb3 b3 0 {bb3*vdd}
Vb4 b4 0 {bb4*vdd}
H1 hout 0 Vm1 1
* the .noise analysis's input source (its input-referred figures are not used)
Vin vin 0 0 ac 1
Rin vin 0 1k
.noise v(hout) Vin dec 5 1e3 1e11 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
setplot noise1
wrdata noise_ring.dat all
.endc
.end
