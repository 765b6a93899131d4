# Matching budgets missed at every corner

**Seen.** Bench `match` at 8f09cf2 (doc/runs/match.md, schematic, 30 seeds): I0 3-sigma spread
63 to 98%, the pump's Ip 60 to 98%, UP less DN 59 to 89% of Ip and the DAC's DNL 40 to 58 LSB
(|mean| + 3 sigma at the 511 to 512 transition) over ss, tt and ff. The budgets are 10%, 10%, 5%
and 4 LSB. The StrongARM's offset has no row: 62.6 to 63.2 mV at 3 sigma.

**Cause.** The roots of these currents are one- and two-fin devices at minimum length, run in
weak or moderate inversion, where a threshold offset of sigma 19 to 27 mV moves a current by tens
of percent: the bias's 2-fin NMOS diode, the DAC's 1-fin reference chain, and in the pump the
1-fin tail and mirror loads and 2-fin pair of the replica's amplifier. Each DAC bit is a single
source, so the large bits alone miss their weights by about 2.5% (bit 9, an estimate), more than
the LSB budget allows (design review of the second loop, M1 to M3).

**Fix.** Size every root of a current that sets range or loop gain, the DAC's reference and
units, and the pump's replica and amplifier for the mismatch law, then rerun this bench at the
three corners. Not done in this commit. Rows match_i0, match_ip, match_updn and match_dnl stay
open until then.
