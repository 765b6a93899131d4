* idl_bias: plain current mirror from iref. iref (10 uA, sourced from VDD by the bench) enters an NMOS
* diode; an NMOS mirror feeds a PMOS diode; the PMOS diode's gate, filtered, is vbp, and the same gate
* sets the base ring current I0 into vr. vbn is the NMOS diode's gate, filtered.
* Unit currents at tt, 25 C, VDD 0.7 V (1 fin, l=20n, lvt; operating point with iref = 10 uA):
*   vbp (0.374 V): 3.1 uA per fin with |Vds| = 0.35 V, 2.6 uA with |Vds| = 0.15 V (PMOS source on VDD)
*   vbn (0.337 V): 5.0 uA per fin with Vds = 0.35 V, 4.5 uA with Vds = 0.15 V (NMOS source on VSS)
* (short-channel output conductance: size for the drain voltage the device will see).
.subckt idl_bias VDD VSS iref vr vbp vbn
* NMOS diode, 2 fins: 5 uA per fin, a moderate-inversion point (Vgs about 0.33 V) that the pump and
* the TDC's charge pump size from through vbn.
Nnd iref iref VSS VSS nmos_lvt nfin=2 l=20n $ 10 uA / 2 fins = 5 uA per fin
* NMOS mirror, 6 fins: 3 x iref = 30 uA into the PMOS diode.
Nnm pd iref VSS VSS nmos_lvt nfin=6 l=20n $ 30 uA, 3x the diode
* PMOS diode, 10 fins: 3 uA per fin, Vsg about 0.33 V, low so that the I0 source's vdssat is only
* 0.14 V: with VDD - vr >= 0.15 V (the slow corner's floor) it stays near saturation. The tune bench
* at tt measured 0.078 V of margin (VDD - peak vr - vdssat); the slow corner is still to be run.
Npd pd pd VDD VDD pmos_lvt nfin=10 l=20n $ 30 uA / 10 fins = 3 uA per fin
Cw_pd pd VSS {cwire*cscale}
* Gate filters: 100 kohm and 1 pF (1.6 MHz) keep the diodes' noise and the pumps' gate kicks off
* vbp and vbn; the capacitors sit on each device's source rail, so supply steps do not move Vgs.
Rfp pd vbp {100k*rscale} $ vbp filter
Cfp vbp VDD {1p*cscale} $ vbp filter, to the PMOS source rail
Rfn iref vbn {100k*rscale} $ vbn filter
Cfn vbn VSS {1p*cscale} $ vbn filter, to the NMOS source rail
* Base ring current I0: 630 fins x about 2.9 uA = 1.84 mA at vr = 0.44 V (l=20n as the diode, so
* the ratio holds over corners); the DAC adds 0 to 0.2 mA on top: about 1.94 mA at mid code.
Np0 vr vbp VDD VDD pmos_lvt nfin=630 l=20n $ I0 = 63 x 30 uA
.ends idl_bias
