* idl_bias: current mirror from iref with two PMOS diodes, one for the base ring current I0 and one
* for every other consumer (port vbp: the DAC, the pump's sources and kp gates, the TDC's pump).
* iref (10 uA, sourced from VDD by the bench) enters an NMOS diode; two NMOS mirror legs feed the
* two PMOS diodes. vbn is the NMOS diode's gate, filtered.
* Why two diodes (InuDriftLock: design review of the first loop, L2): I0's source (630 fins near
* threshold, 20 to 40 mS) sat on vbp behind 100 kohm, so the DC gate leakage of every consumer
* flowed through that resistor. The pump's kp transmission gates leak VDD into vbp while a segment
* is off (1.27 mV on vbp, 28 uA of I0, 117 DAC codes at tt 105 C, kp = 00: docs/runs/bias-vbp.md).
* Now I0's gate vb0 carries only I0's own gate current (the same in every deck), and vbp is a
* diode node with its filter capacitor straight across it: a filter that carries no DC, so the
* consumers' leakage meets the diode's 1/gm (about 0.8 kohm) instead of 100 kohm.
* Unit currents at tt, 25 C, VDD 0.7 V (1 fin, l=20n, lvt; operating point with iref = 10 uA):
*   vbp (0.374 V): 3.1 uA per fin with |Vds| = 0.35 V, 2.6 uA with |Vds| = 0.15 V (PMOS source on VDD)
*   vbn (0.337 V): 5.0 uA per fin with Vds = 0.35 V, 4.5 uA with Vds = 0.15 V (NMOS source on VSS)
* (short-channel output conductance: size for the drain voltage the device will see).
.subckt idl_bias VDD VSS iref vr vbp vbn
* NMOS diode, 2 fins: 5 uA per fin, a moderate-inversion point (Vgs about 0.33 V) that the pump and
* the TDC's charge pump size from through vbn.
Nnd iref iref VSS VSS nmos_lvt nfin=2 l=20n $ 10 uA / 2 fins = 5 uA per fin
*
* ---- I0's own branch: mirror leg, diode, filter, source
Nnm pd iref VSS VSS nmos_lvt nfin=6 l=20n $ 30 uA, 3x the diode, into I0's diode only
* PMOS diode, 20 fins: 1.5 uA per fin (was 3 uA a fin, 10 fins): at half the density I0's source
* has a lower Vsg and vdssat, which at ss 105 C, with VDD 0.665 V and vr's ripple at its top near
* 0.48 V, left it 16 mV out of saturation (design review of the first loop, L8; see the note
* docs/notes/bias-source-margin.md).
Npd pd pd VDD VDD pmos_lvt nfin=20 l=20n $ 30 uA / 20 fins = 1.5 uA per fin
Cw_pd pd VSS {cwire*cscale}
* Gate filter, 100 kohm and 25 pF: pole 64 kHz (48 kHz at ss), 25 times below the 1.6 MHz of
* 1 pF. I0 is the 10 uA branch mirrored 180 times, so the noise of Nnd, Nnm, Npd and iref's source
* reaches vr 180 times larger, and Rf0's own noise voltage through Np0's gm (about 25 mS); the loop
* (5.5 to 8.4 MHz) suppresses a current noise into vr only well below its bandwidth, so the pole
* must sit far below it (jitter budget at ss, docs/runs/jitter.md: the bias block 13.5 ps of 13.9
* with 1 pF, Rf0 alone 12.8). Rf0 stays 100 kohm because Np0's gate current flows in it (0.4 nA
* at ss 105 C: 43 uV, about 1 uA of I0); the capacitor takes the pole down, and at a fixed pole
* Rf0's own noise falls as 1/C. The capacitor sits on the source rail, so supply steps do not move
* Vsg, and it is a MOM capacitor: a MOS capacitor's gate current would flow in Rf0 and move I0.
* It settles in about 35 us from power-up at ss (docs/notes/bias-filter-start.md).
Rf0 pd vb0 {100k*rscale} $ I0's gate filter; carries only Np0's gate current
Cf0 vb0 VDD {25p*cscale} $ MOM, M2 to M5 fingers at about 5 fF/um2 (estimate, ASAP7 has no MIM): about 5,000 um2, 71 x 71 um
Cw_vb0 vb0 VSS {cwire*cscale}
* Base ring current I0: 1200 fins at the diode's density, 60 x 30 uA, about 1.75 mA at vr = 0.45 V
* (l=20n as the diode, so the ratio holds over corners); the DAC adds 0 to 0.24 mA on top.
Np0 vr vb0 VDD VDD pmos_lvt nfin=1200 l=20n $ I0 = 60 x 30 uA at 1.5 uA a fin (about 1.75 mA at vr 0.45 V)
*
* ---- the consumers' branch: vbp
Nnmc vbp iref VSS VSS nmos_lvt nfin=12 l=20n $ 60 uA: twice I0's leg, halves vbp's 1/gm
* PMOS diode, 20 fins at the same 3 uA a fin as Npd, so vbp sits at pd's voltage and every
* consumer sized from 3 uA a fin keeps its current.
Npc vbp vbp VDD VDD pmos_lvt nfin=20 l=20n $ 60 uA / 20 fins = 3 uA per fin, gm about 1.3 mS at tt
* vbp is the diode node itself. No series resistor: 1 pF straight across the diode (pole near 200 MHz at tt) takes the pump's
* gate kicks and the diode's noise above it, and carries no DC.
Cfp vbp VDD {1p*cscale} $ across the diode, to the PMOS source rail
*
* ---- vbn: the NMOS diode's gate, filtered (100 kohm, 1 pF). Its consumers (the pump amplifier's
* tail, the TDC pump's sink) leak into the NMOS diode node through it; the run record shows
* what that moves.
Rfn iref vbn {100k*rscale} $ vbn filter
Cfn vbn VSS {1p*cscale} $ vbn filter, to the NMOS source rail
.ends idl_bias
