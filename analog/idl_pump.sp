* idl_pump: the proportional path's charge pump into the ring's supply node vr.
* UP (up high) sources Ip from VDD into vr; DN (dnb low) sinks Ip from vr to VSS.
* kp[1:0] selects Ip: a base segment of 14 units plus 3 units (kp0) and 6 units (kp1):
*   kp = 00, 01, 10, 11 -> 14, 17, 20, 23 units = 0.70, 0.85, 1.00, 1.15 x the nominal (kp = 10).
* One unit carries the current of nu fins at l = 20n from the bias block's vbp (parameter nu,
* written once on the .subckt line; an instance can override it: `Xpump ... idl_pump nu=6`), about
* 2.5 uA x nu, so the nominal Ip is about 20 x 2.5 uA x nu (nu = 4: 204 uA measured at tt, DC,
* vr = 0.43 V). The charge per cycle near e = 0 is about 2 times that current (see the run
* records): size the loop from the charge.
*
* Topology, and why:
* - Switches sit on the source side (VDD - switch - resistor - source - vr, and the mirror image
*   for the sinks), so the switches' gate edges do not couple into vr and the switch drop is
*   tracked by the replica.
*   The switched nodes (psb.., nsb..) still empty into vr through the near-threshold sources
*   after each pulse; that tail charge raises the charge's slope near e = 0 (measured in the
*   pump's notes and run record).
* - VDD - vr is as small as 0.15 V at the slow corner, which leaves no room for a cascode on the
*   PMOS side, and a PMOS source's current moves with its Vds (drain-induced barrier lowering).
*   So the UP current is let follow vr and the DN current is made to follow it: a replica branch
*   (a PMOS source and sink with their switches held on, the size of the nominal kp = 10 branch)
*   and a five-transistor amplifier set the sinks' gate vgn so that the replica's PMOS and NMOS
*   carry equal currents with the replica's middle node r held at vr. The sinks share vgn, so DN
*   matches UP at whatever vr the ring takes.
* - Matching (threshold sigma 27 mV / sqrt(nfin * L / 20 nm)): UP less DN with both switches on
*   carries the offsets of the UP sources against the replica's PMOS, of the sinks against the
*   replica's NMOS, and the amplifier's input offset. The sources are long (l = 120n) and lightly
*   degenerated (about 30 mV), which is all the headroom allows. The sinks have the headroom for
*   about 0.2 V of degeneration, which cuts their threshold sensitivity about fourfold, so they
*   can be shorter. The resistors are ideal and follow rscale. Long, degenerated sources do not
*   track the bias block's l = 20n diode exactly over corners (Ip within 3% of tt at ss and ff,
*   where the plain mirror moved 7%); the loop refits Ip at each corner.
* - Segments are switched at their gates (kp on: the gate takes vbp or vgn through a transmission
*   gate; off: pulled to VDD or VSS), which costs no headroom.
* - Each switch is driven by an odd chain of inverters from its port (up -> not up on the PMOS
*   switches, dnb -> dn on the NMOS switches), the same chain on both sides, and PMOS and NMOS
*   switches of equal fins, so UP and DN turn on with matched delays.
.subckt idl_pump VDD VSS up dnb vbp vbn kp0 kp1 vr nu=8
*
* ---- switch drivers: three inverters each (an odd count inverts as the switch needs), tapered
* x3.3 to x4.8 a stage from the PFD's output into the switches' gates (46 nu fins, 368 at nu = 8),
* for switch-gate edges near 8 ps. UP and DN chains are alike, so their delays match.
* (A first cut with one 4-fin inverter gave 60 ps edges on the switches; see the pump's notes.)
Npiu1 upa up VDD VDD pmos_lvt nfin=5 l=20n $ first stage: 10 fins of load on the PFD's 4-fin output
Nniu1 upa up VSS VSS nmos_lvt nfin=5 l=20n $ as the PMOS
Npiu2 upc upa VDD VDD pmos_lvt nfin=24 l=20n $ taper x4.8
Nniu2 upc upa VSS VSS nmos_lvt nfin=24 l=20n $ as the PMOS
Npiu3 upsw upc VDD VDD pmos_lvt nfin={14*nu} l=20n $ taper x4.7 at nu = 8, then x3.3 into the switches; scales with them
Nniu3 upsw upc VSS VSS nmos_lvt nfin={14*nu} l=20n $ its falling edge turns UP on: matched to Npid3's rising edge
Npid1 dna dnb VDD VDD pmos_lvt nfin=5 l=20n $ as Npiu1
Nnid1 dna dnb VSS VSS nmos_lvt nfin=5 l=20n $ as Nniu1
Npid2 dnc dna VDD VDD pmos_lvt nfin=24 l=20n $ as Npiu2
Nnid2 dnc dna VSS VSS nmos_lvt nfin=24 l=20n $ as Nniu2
Npid3 dnsw dnc VDD VDD pmos_lvt nfin={14*nu} l=20n $ as Npiu3; its rising edge turns DN on
Nnid3 dnsw dnc VSS VSS nmos_lvt nfin={14*nu} l=20n $ as Nniu3
*
* ---- UP: each PMOS source segment with its own switch and resistor above it (the same switch
* fins and resistance a unit everywhere, replica included, so every segment sees the same drop and
* the same density). One unit is 8 nu fins at l = 120n behind 11.4 kohm / nu: the current of nu
* fins at l = 20n from the bias block's vbp.
Npswb psb upsw VDD VDD pmos_lvt nfin={28*nu} l=20n $ 2 nu fins a unit: ~16 mV drop (7.2 kohm a fin)
Npsw0 ps0 upsw VDD VDD pmos_lvt nfin={6*nu} l=20n $ as Npswb
Npsw1 ps1 upsw VDD VDD pmos_lvt nfin={12*nu} l=20n $ as Npswb
Rpb psb ptb {11.4k/(14*nu)*rscale} $ degeneration, about 30 mV: the source's threshold sensitivity falls from about 15 to 11 per volt
Npb vr vbp ptb VDD pmos_lvt nfin={112*nu} l=120n $ base segment, 0.70 x nominal; long for matching and for its output conductance
Rp0 ps0 pt0 {11.4k/(3*nu)*rscale} $ as Rpb
Np0 vr g0p pt0 VDD pmos_lvt nfin={24*nu} l=120n $ kp0 segment, 0.15 x nominal
Rp1 ps1 pt1 {11.4k/(6*nu)*rscale} $ as Rpb
Np1 vr g1p pt1 VDD pmos_lvt nfin={48*nu} l=120n $ kp1 segment, 0.30 x nominal
*
* ---- DN: NMOS sink segments from vr, each with its own resistor and switch below it (as UP)
Nnb vr vgn ntb VSS nmos_slvt nfin={56*nu} l=80n $ base segment, as Npb; slvt holds vgn near 0.43 V over 0.2 V of degeneration, inside the amplifier's output range
Rnb ntb nsb {83k/(14*nu)*rscale} $ degeneration, about 0.2 V: the sink's threshold sensitivity falls from about 18 to 4 per volt
Nn0 vr g0n nt0 VSS nmos_slvt nfin={12*nu} l=80n $ kp0 segment, as Np0
Rn0 nt0 ns0 {83k/(3*nu)*rscale} $ as Rnb
Nn1 vr g1n nt1 VSS nmos_slvt nfin={24*nu} l=80n $ kp1 segment, as Np1
Rn1 nt1 ns1 {83k/(6*nu)*rscale} $ as Rnb
Nnswb nsb dnsw VSS VSS nmos_lvt nfin={28*nu} l=20n $ 2 nu fins a unit, as Npswb (~12 mV drop, 5.3 kohm a fin)
Nnsw0 ns0 dnsw VSS VSS nmos_lvt nfin={6*nu} l=20n $ as Nnswb
Nnsw1 ns1 dnsw VSS VSS nmos_lvt nfin={12*nu} l=20n $ as Nnswb
*
* ---- kp0 segment gate selection
Npk0 k0b kp0 VDD VDD pmos_lvt nfin=1 l=20n $ kp0 inverter, static: minimum size
Nnk0 k0b kp0 VSS VSS nmos_lvt nfin=1 l=20n $ as the PMOS
Ntn0p g0p kp0 vbp VSS nmos_lvt nfin=2 l=20n $ transmission gate vbp -> g0p while kp0 = 1; static, 2 fins
Ntp0p g0p k0b vbp VDD pmos_lvt nfin=2 l=20n $ as the NMOS (vbp ~0.36 V passes through both)
Npo0p g0p kp0 VDD VDD pmos_lvt nfin=1 l=20n $ kp0 = 0: gate to VDD, segment off
Ntn0n g0n kp0 vgn VSS nmos_lvt nfin=2 l=20n $ transmission gate vgn -> g0n while kp0 = 1
Ntp0n g0n k0b vgn VDD pmos_lvt nfin=2 l=20n $ as the NMOS
Nno0n g0n k0b VSS VSS nmos_lvt nfin=1 l=20n $ kp0 = 0: gate to VSS, segment off
*
* ---- kp1 segment gate selection (as kp0)
Npk1 k1b kp1 VDD VDD pmos_lvt nfin=1 l=20n $ as Npk0
Nnk1 k1b kp1 VSS VSS nmos_lvt nfin=1 l=20n $ as Nnk0
Ntn1p g1p kp1 vbp VSS nmos_lvt nfin=2 l=20n $ as Ntn0p
Ntp1p g1p k1b vbp VDD pmos_lvt nfin=2 l=20n $ as Ntp0p
Npo1p g1p kp1 VDD VDD pmos_lvt nfin=1 l=20n $ as Npo0p
Ntn1n g1n kp1 vgn VSS nmos_lvt nfin=2 l=20n $ as Ntn0n
Ntp1n g1n k1b vgn VDD pmos_lvt nfin=2 l=20n $ as Ntp0n
Nno1n g1n k1b VSS VSS nmos_lvt nfin=1 l=20n $ as Nno0n
*
* ---- replica: the nominal kp = 10 branch (20 units), switches held on
* The replica's offsets enter UP less DN as fully as the segments' own, so it is as large as the
* kp = 10 branch. It draws that Ip from VDD all the time (the idle pump 0.21 mA at nu = 4, 0.15 mW at tt);
* the 1/10 replica it replaces spread UP less DN by about 20% of Ip, against 5% allowed.
Nprs rps VSS VDD VDD pmos_lvt nfin={40*nu} l=20n $ replica UP switch, always on: 2 nu fins a unit, as Npswb
Rprp rps rpt {11.4k/(20*nu)*rscale} $ as Rpb
Nprp r vbp rpt VDD pmos_lvt nfin={160*nu} l=120n $ replica source: 20 units, as Npb
Nnrp r vgn rnt VSS nmos_slvt nfin={80*nu} l=80n $ replica sink: 20 units, as Nnb
Rnrp rnt rns {83k/(20*nu)*rscale} $ as Rnb
Nnrs rns VDD VSS VSS nmos_lvt nfin={40*nu} l=20n $ replica DN switch, always on, as Nnswb
*
* ---- amplifier: r on the diode side (non-inverting), vr on the output side, output vgn.
* r rising -> vgn rising -> the replica sink pulls r down: negative feedback. Its input pair
* sits at 0.40 to 0.55 V, so an NMOS pair at low density. An input offset of 1 mV moves UP less
* DN by about 0.1% of Ip (through the replica's output conductance), so the pair and the loads
* are sized for about 2 mV of offset sigma.
Nnat at vbn VSS VSS nmos_lvt nfin=2 l=20n $ tail: two fins at the bias density, ~10 uA
Nna1 ad r at VSS nmos_lvt nfin=64 l=100n $ input pair, weak inversion at ~5 uA: 1.5 mV sigma
Nna2 vgn vr at VSS nmos_lvt nfin=64 l=100n $ as Nna1
Npa3 ad ad VDD VDD pmos_lvt nfin=32 l=160n $ mirror load, 1.7 mV sigma; its many fins hold Vsg near 0.26 V, so the pair stays saturated at ss
Npa4 vgn ad VDD VDD pmos_lvt nfin=32 l=160n $ as Npa3
* Dominant pole on vgn, 500 fF. The replica node r is slow (the long replica's drains against its
* small output conductance), so a plain capacitor left the loop ringing after a step of vr (39%
* overshoot at ff); Rz puts a zero near 320 MHz that damps it (3.5% overshoot at ff, none at ss).
Cc vgn cz {500f*cscale} $ dominant pole; also holds vgn against the sinks' gate kicks
Rz cz VSS {1k*rscale} $ compensation zero
*
* ---- local wire loads
Cw_upa upa VSS {cwire*cscale*wires}
Cw_upc upc VSS {cwire*cscale*wires}
Cw_upsw upsw VSS {cwire*cscale*wires}
Cw_dna dna VSS {cwire*cscale*wires}
Cw_dnc dnc VSS {cwire*cscale*wires}
Cw_dnsw dnsw VSS {cwire*cscale*wires}
Cw_psb psb VSS {cwire*cscale*wires}
Cw_ps0 ps0 VSS {cwire*cscale*wires}
Cw_ps1 ps1 VSS {cwire*cscale*wires}
Cw_nsb nsb VSS {cwire*cscale*wires}
Cw_ns0 ns0 VSS {cwire*cscale*wires}
Cw_ns1 ns1 VSS {cwire*cscale*wires}
Cw_k0b k0b VSS {cwire*cscale*wires}
Cw_k1b k1b VSS {cwire*cscale*wires}
Cw_g0p g0p VSS {cwire*cscale*wires}
Cw_g1p g1p VSS {cwire*cscale*wires}
Cw_g0n g0n VSS {cwire*cscale*wires}
Cw_g1n g1n VSS {cwire*cscale*wires}
Cw_rps rps VSS {cwire*cscale*wires}
Cw_r r VSS {cwire*cscale*wires}
Cw_rns rns VSS {cwire*cscale*wires}
Cw_at at VSS {cwire*cscale*wires}
Cw_ad ad VSS {cwire*cscale*wires}
Cw_vgn vgn VSS {cwire*cscale*wires}
Cw_cz cz VSS {cwire*cscale*wires}
Cw_ptb ptb VSS {cwire*cscale*wires}
Cw_pt0 pt0 VSS {cwire*cscale*wires}
Cw_pt1 pt1 VSS {cwire*cscale*wires}
Cw_ntb ntb VSS {cwire*cscale*wires}
Cw_nt0 nt0 VSS {cwire*cscale*wires}
Cw_nt1 nt1 VSS {cwire*cscale*wires}
Cw_rpt rpt VSS {cwire*cscale*wires}
Cw_rnt rnt VSS {cwire*cscale*wires}
.ends idl_pump
