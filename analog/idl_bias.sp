* idl_bias: current mirror from iref with two PMOS diodes, one for the base ring current I0 and one
* for every other consumer (port vbp: the DAC, the pump's sources and kp gates, the TDC's pump), and
* an NMOS diode for vbn. iref (10 uA, sourced from VDD by the bench) enters a degenerated NMOS
* diode; two NMOS mirror legs feed the two PMOS diodes, and a PMOS leg from vbp feeds vbn's diode.
* Why two PMOS diodes (InuDriftLock: design review of the first loop, L2): the DC gate leakage of
* every consumer once flowed through I0's 100 kohm gate filter (the pump's kp transmission gates
* moved I0 by 117 DAC codes at tt 105 C). Now I0's gate vb0 carries only I0's own gate current, and
* vbp is a diode node with its filter capacitor straight across it, a filter that carries no DC.
* Matching (InuDriftLock: design review of the second loop, M1): every root is sized for the
* threshold law (sigma 27 mV / sqrt(nfin * L / 20 nm)). Measured over 30 seeds at tt, 25 C, with vr
* held at 0.45 V: I0 3 sigma 5.5%, and through vbp 3.8% of a consumer's current.
* Consumers size from these unit currents (tt, 25 C, VDD 0.7 V, 1 fin, l=20n, lvt):
*   vbp (0.374 V): 2.9 uA per fin with |Vds| = 0.25 V (PMOS source on VDD)
*   vbn (0.338 V): 5.0 uA per fin with Vds = 0.35 V (NMOS source on VSS)
.subckt idl_bias VDD VSS iref vr vbp vbn
* NMOS ROOT
* The three NMOS roots share l=200n, 0.125 uA a fin and 0.12 V across their source resistors, so
* their ratios hold over corners. The resistors carry most of the gate drive: a threshold offset
* moves the current by dVt / (0.12 V + Id/gm), about a third of what the same device alone would.
Nnd iref iref nd_source VSS nmos_lvt nfin=80 l=200n $ 10 uA / 80 fins; sigma 0.95 mV
Rnd nd_source VSS {12k*rscale} $ 0.12 V at 10 uA
Cw_nd_source nd_source VSS {cwire*cscale*wires}

* I0'S BRANCH
Nnm pd iref nm_source VSS nmos_lvt nfin=1000 l=200n $ 125 uA, 12.5 x the diode
Rnm nm_source VSS {960*rscale} $ 0.12 V at 125 uA
Cw_nm_source nm_source VSS {cwire*cscale*wires}
* PMOS diode and I0's source at l=60n and 0.62 uA a fin, the same density as each other. The
* longer channel is for matching. A lower density would lower I0's vdssat but raise its gm, and
* with it the share of Rf0's noise in I0; at this one vdssat at ss 105 C is 7 mV above the l=20n
* source's at 1.5 uA a fin, and gm 6% above it at tt.
Npd pd pd VDD VDD pmos_lvt nfin=200 l=60n $ 125 uA / 200 fins; sigma 1.1 mV, 2.2% of I0
Cw_pd pd VSS {cwire*cscale*wires}
* Gate filter, 100 kohm and 25 pF: pole 64 kHz (48 kHz at ss), far below the loop's 5.5 to 8.4
* MHz, where the loop no longer suppresses the noise of the roots and iref, mirrored 180 times into
* vr. Rf0 stays 100 kohm because Np0's gate current flows in it (0.4 nA at ss 105 C for the l=20n
* source, about 1 uA of I0; the l=60n source has 7 times the gate area); the capacitor takes the
* pole down, and at a fixed pole Rf0's own noise falls as 1/C. The capacitor sits on the source
* rail, so supply steps do not move Vsg, and it is a MOM capacitor: a MOS capacitor's gate current
* would flow in Rf0 and move I0. It settles in about 35 us from power-up at ss.
Rf0 pd vb0 {100k*rscale} $ I0's gate filter; carries only Np0's gate current
Cf0 vb0 VDD {25p*cscale} $ MOM, M2 to M5 fingers at about 5 fF/um2 (estimate, ASAP7 has no MIM): about 5,000 um2, 71 x 71 um
Cw_vb0 vb0 VSS {cwire*cscale*wires}
* Base ring current I0, 2949 / 200 x 125 uA, about 1.81 mA at vr = 0.45 V; the DAC adds 0 to 0.24 mA.
Np0 vr vb0 VDD VDD pmos_lvt nfin=2949 l=60n $ I0 at the diode's 0.62 uA a fin

* CONSUMERS' BRANCH: VBP
Nnmc vbp iref nmc_source VSS nmos_lvt nfin=640 l=200n $ 80 uA, 8 x the diode
Rnmc nmc_source VSS {1.5k*rscale} $ 0.12 V at 80 uA
Cw_nmc_source nmc_source VSS {cwire*cscale*wires}
* PMOS diode at l=160n: its threshold offset reaches every consumer's current in full, and at l=20n
* the law would ask for about 1.7 mA here. Its fins put vbp where an l=20n consumer fin carries
* 2.9 uA at tt; over corners and temperature such a fin then carries -2.9 to +1.3% of what it did
* with the l=20n diode.
Npc vbp vbp VDD VDD pmos_lvt nfin=158 l=160n $ 80 uA; sigma 0.76 mV, 1.1% of a consumer's current
* No series resistor: 1 pF straight across the diode takes the pump's gate kicks and the diode's
* noise above its pole (near 200 MHz at tt), and carries no DC.
Cfp vbp VDD {1p*cscale} $ across the diode, to the PMOS source rail

* VBN
* vbn's own NMOS diode at l=20n and 5 uA a fin, the density its consumers size from; the degenerated
* root above sits near 0.38 V, too high for them. Its feed from vbp has the vbp diode's length, so
* its share of that diode's current holds over corners.
Npn vbn_diode vbp VDD VDD pmos_lvt nfin=40 l=160n $ about 20 uA at Npc's density
Nnn vbn_diode vbn_diode VSS VSS nmos_lvt nfin=4 l=20n $ 5 uA a fin
Cw_vbn_diode vbn_diode VSS {cwire*cscale*wires}
* Filter, 100 kohm and 1 pF. Its consumers (the pump amplifier's tail) leak into the diode through it.
Rfn vbn_diode vbn {100k*rscale} $ vbn filter
Cfn vbn VSS {1p*cscale} $ vbn filter, to the NMOS source rail
.ends idl_bias
