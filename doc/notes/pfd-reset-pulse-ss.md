# idl_pfd: reset pulse over 20 ps at ss

**Seen.** The PFD and pump's bench (bench/pfd_pump.py, run through bench/crossings.toml, whose entry is now in bench/sweeps.toml) had only
been run at tt. `make crossings` ran it at the corners' crossings (commit aa30980, 2026-12-22) and
then at the sign-off corners (c7f7849). The reset pulse (up and dn both above VDD/2 at e = 0)
against the plan's 20 ps:

| case | reset pulse |
|---|---|
| tt | 18.2 ps |
| ss (0.665 V, 105 C, passives 1.15) | 23.4 ps |
| ff | 14.6 ps |
| ss at 0 C | 21.7 ps |
| ss with passives 0.85 | 22.8 ps |
| ff at 105 C and 0.665 V | 17.2 ps |
| ff with passives 1.15 | 15.4 ps |

The charge still had no dead zone anywhere (slope near e = 0 1.6 to 1.9 times the wide slope).

**Cause.** The reset loop has five stages (the OAI21, two delay inverters, the flop's x pull-down
and y pull-up), sized at tt for 18 ps, where the first cut gave 20.3 ps (the note on the reset
pulse at tt). At the slow corner every stage is about 29% slower, so the loop's 18 ps at tt becomes
23 ps. No bench had measured it at a slow corner.

**Attempt 1 (3f416b8, not taken).** Each stage of the loop was made larger, so that the fixed
wire and gate loads weigh less: the flops' reset pull-downs 4 to 6 fins, the y pull-ups 3 to 4,
the OAI21's series PMOS 6 to 7, and the delay inverters 3 to 4 and 8 to 10 fins. Hand runs of the
bench's transient cut to three cycles at e = 0 (build/pfd_try, 2026-12-22) gave, against
23.38 / 18.16 / 14.59 ps at ss / tt / ff for the cell as it was:

| variant | ss | tt | ff |
|---|---|---|---|
| pull-downs and y pull-ups only | 19.46 ps | | |
| OAI21 and delay inverters only | 21.05 ps | | |
| both, OAI21 pair 8 fins | 16.57 ps | 13.45 ps | |
| both, OAI21 pair 6 fins | 19.32 ps | 15.37 ps | |
| both, OAI21 pair 7 fins (attempt 1) | 17.88 ps | | 11.61 ps |

The bench at the crossings with attempt 1 (`python3 bench/crossings.py run --only pfd_pump,tdc
--first pfd_pump ...`, 3f416b8, 2026-12-22):

| case | reset pulse, before / attempt 1 | slope near e = 0 over the wide slope, before / attempt 1 | PFD and pump's zero, before / attempt 1 |
|---|---|---|---|
| ss at 0 C | 21.7 / 16.9 ps | 1.61 / 2.15 | -5.20 / -3.85 ps |
| ff at 105 C and 0.665 V | 17.2 / 13.6 ps | 1.83 / 3.55 | -7.07 / -3.00 ps |
| ss with passives 0.85 | 22.8 / 17.9 ps | 1.70 / 3.54 | -8.65 / -5.13 ps |
| ff with passives 1.15 | 15.4 / 12.1 ps | 1.80 / 2.38 | -5.92 / -2.62 ps |
| tt | 18.2 / 14.4 ps | 1.75 / 2.81 | -5.89 / -3.45 ps |
| ss | 23.4 / 17.9 ps | 1.63 / 3.49 | -7.94 / -4.79 ps |

The pulse met 20 ps everywhere, with no dead zone, but the pump's charge near e = 0 grew much
steeper: at ss with passives 0.85 it rose by 5.9 fC from e = -3 to +3 ps (about 1 fC a ps, 3.5 times
the slope over +-10 to 50 ps). The shorter pulse leaves the pump's switches, whose drivers have
their slowest edges at ss and at low supply, only partly on at e = 0, so the charge follows the
pulses' widths more than their difference. The loop's proportional gain is the pump's slope at
+-4 ps (bench/pump_fit.py), so the bandwidth and peaking rows would move with it, and the model and
loop benches were not run with attempt 1. It was reverted (0db5280).

**Left.** The reset pulse stays at 23.4 ps at ss, 21.7 and 22.8 ps at the two slow crossings. What
it costs is the mismatch term of Delta in the plan's budgets (the pump's mismatch times the reset
pulse: 5% x 23.4 ps = 1.2 ps against 1.0 ps). A shorter pulse must come with faster switch drivers
in the pump, so that the switches still turn fully on at ss, and the loop's slope must be measured
again with it.
