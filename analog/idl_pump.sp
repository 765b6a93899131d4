* idl_pump: the proportional path's charge pump into the ring's supply node vr.
* UP (up high) sources Ip from VDD into vr; DN (dnb low) sinks Ip from vr to VSS.
* kp[1:0] selects Ip: a base segment of 14 units plus 3 units (kp0) and 6 units (kp1):
*   kp = 00, 01, 10, 11 -> 14, 17, 20, 23 units = 0.70, 0.85, 1.00, 1.15 x the nominal (kp = 10).
* One unit is nu fins of source (parameter nu, written once on the .subckt line; an instance can
* override it: `Xpump ... idl_pump nu=6`). The PMOS sources run at the bias block's density
* (gate vbp from idl_bias: about 3 uA a fin at l = 20n; through the switch's ~13 mV drop about
* 2.4 uA a fin at vr = 0.50 V), so one unit is about 2.4 uA x nu and the nominal Ip is about
* 20 x 2.4 uA x nu (nu = 8: 386 uA measured at tt, DC, vr = 0.50 V). The charge per cycle near
* e = 0 is about 2.5 times that current (see the run record): size the loop from the charge.
*
* Topology, and why:
* - Switches sit on the source side (VDD - switch - source - vr, vr - sink - switch - VSS), so
*   the switches' gate edges do not couple into vr and the switch drop is tracked by the replica.
*   The switched nodes (psb.., nsb..) still empty into vr through the near-threshold sources
*   after each pulse; that tail charge raises the charge's slope near e = 0 (measured in the
*   pump's notes and run record).
* - VDD - vr is as small as 0.15 V at the slow corner, which leaves no room for a cascode on the
*   PMOS side, and at l = 20n a PMOS source's current moves about 16% as its Vds goes from 0.3 to
*   0.15 V (drain-induced barrier lowering; measured at 5 uA a fin). So the UP current is let follow vr and the DN
*   current is made to follow it: a replica branch (a PMOS source and sink with their switches
*   held on, at 1/10 of the nominal size) and a five-transistor amplifier set the sinks' gate vgn
*   so that the replica's PMOS and NMOS carry equal currents with the replica's middle node r
*   held at vr. The sinks share vgn, so DN matches UP at whatever vr the ring takes.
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
* ---- UP: each PMOS source segment with its own switch above it (the same switch-to-source fin
* ratio everywhere, replica included, so every segment sees the same drop and the same density:
* near threshold a 4 mV difference in drop would move a segment's current by about 12%)
Npswb psb upsw VDD VDD pmos_lvt nfin={28*nu} l=20n $ 2 fins a source fin: ~16 mV drop (7.2 kohm a fin), leaves the sources ~0.13 V at VDD - vr = 0.15 V
Npsw0 ps0 upsw VDD VDD pmos_lvt nfin={6*nu} l=20n $ as Npswb
Npsw1 ps1 upsw VDD VDD pmos_lvt nfin={12*nu} l=20n $ as Npswb
Npb vr vbp psb VDD pmos_lvt nfin={14*nu} l=20n $ base segment, 0.70 x nominal; l = 20n as the bias block's diode, so the mirror ratio is the fin ratio
Np0 vr g0p ps0 VDD pmos_lvt nfin={3*nu} l=20n $ kp0 segment, 0.15 x nominal
Np1 vr g1p ps1 VDD pmos_lvt nfin={6*nu} l=20n $ kp1 segment, 0.30 x nominal
*
* ---- DN: NMOS sink segments from vr, each with its own switch below it (as UP)
Nnb vr vgn nsb VSS nmos_rvt nfin={14*nu} l=20n $ base segment, as Npb; rvt puts vgn near 0.4 V, inside the amplifier's output range
Nn0 vr g0n ns0 VSS nmos_rvt nfin={3*nu} l=20n $ kp0 segment, as Np0
Nn1 vr g1n ns1 VSS nmos_rvt nfin={6*nu} l=20n $ kp1 segment, as Np1
Nnswb nsb dnsw VSS VSS nmos_lvt nfin={28*nu} l=20n $ 2 fins a sink fin, as Npswb (~12 mV drop, 5.3 kohm a fin)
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
* ---- replica: 1/10 of the nominal branch (2 units), switches held on
Nprs rps VSS VDD VDD pmos_lvt nfin={4*nu} l=20n $ replica UP switch, always on: 2 fins a source fin, as Npswb
Nprp r vbp rps VDD pmos_lvt nfin={2*nu} l=20n $ replica source: 2 units, ~39 uA at nu = 8
Nnrp r vgn rns VSS nmos_rvt nfin={2*nu} l=20n $ replica sink, as Nnb
Nnrs rns VDD VSS VSS nmos_lvt nfin={4*nu} l=20n $ replica DN switch, always on, as Nnswb
*
* ---- amplifier: r on the diode side (non-inverting), vr on the output side, output vgn.
* r rising -> vgn rising -> the replica sink pulls r down: negative feedback. Its input pair
* sits at 0.40 to 0.55 V, so an NMOS pair at low density (about 1.2 uA a fin).
Nnat at vbn VSS VSS nmos_lvt nfin=1 l=20n $ tail: one fin at the bias density, ~5 uA
Nna1 ad r at VSS nmos_lvt nfin=2 l=20n $ input pair, 2 fins at ~2.5 uA: Vgs ~0.29 V leaves the tail ~0.1 V at vr = 0.40 V
Nna2 vgn vr at VSS nmos_lvt nfin=2 l=20n $ as Nna1
Npa3 ad ad VDD VDD pmos_lvt nfin=1 l=20n $ mirror load; its diode sits near 0.4 V, as vgn, so little systematic offset
Npa4 vgn ad VDD VDD pmos_lvt nfin=1 l=20n $ as Npa3
* Dominant pole on vgn: 500 fF against ~75 uS puts the loop's unity gain near 0.4 GHz, well under
* the replica node's pole (~5 GHz) (hand estimates; the loop's stability was not simulated), and
* holds vgn against the sinks' gate-drain kicks.
Cc vgn VSS {500f*cscale}
*
* ---- local wire loads
Cw_upa upa VSS {cwire*cscale}
Cw_upc upc VSS {cwire*cscale}
Cw_upsw upsw VSS {cwire*cscale}
Cw_dna dna VSS {cwire*cscale}
Cw_dnc dnc VSS {cwire*cscale}
Cw_dnsw dnsw VSS {cwire*cscale}
Cw_psb psb VSS {cwire*cscale}
Cw_ps0 ps0 VSS {cwire*cscale}
Cw_ps1 ps1 VSS {cwire*cscale}
Cw_nsb nsb VSS {cwire*cscale}
Cw_ns0 ns0 VSS {cwire*cscale}
Cw_ns1 ns1 VSS {cwire*cscale}
Cw_k0b k0b VSS {cwire*cscale}
Cw_k1b k1b VSS {cwire*cscale}
Cw_g0p g0p VSS {cwire*cscale}
Cw_g1p g1p VSS {cwire*cscale}
Cw_g0n g0n VSS {cwire*cscale}
Cw_g1n g1n VSS {cwire*cscale}
Cw_rps rps VSS {cwire*cscale}
Cw_r r VSS {cwire*cscale}
Cw_rns rns VSS {cwire*cscale}
Cw_at at VSS {cwire*cscale}
Cw_ad ad VSS {cwire*cscale}
Cw_vgn vgn VSS {cwire*cscale}
.ends idl_pump
