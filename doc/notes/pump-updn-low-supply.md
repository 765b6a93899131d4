# idl_pump: UP/DN mismatch at 0.665 V and vr = 0.55 V

**Seen.** At the crossing fast and hot at low supply (ff, 105 C, 0.665 V; `make crossings`, commit
aa30980, 2026-12-22) bench pfd_pump read a DC UP/DN mismatch of 5.57% at kp = 10, against the
plan's 5%. Its vr sweep runs from 0.40 to 0.55 V at every corner. The worst over kp at each vr,
from the run's dc_up and dc_dn tables:

| vr | 0.400 | 0.425 | 0.450 | 0.475 | 0.500 | 0.525 | 0.550 V |
|---|---|---|---|---|---|---|---|
| mismatch | 0.22 | 0.25 | 0.30 | 0.41 | 0.74 | 1.90 | 5.57% |

**Cause.** At vr = 0.55 V only 0.115 V is left across the PMOS sources and their switches, below
the 0.15 V that the plan keeps for them, so the UP current falls (202.6 uA against 213.7 uA of DN)
while the replica holds the sinks to a current that no longer matches. The ring never sets vr
there at this crossing: the tuning bench at the same case read VDD - vr of at least 0.237 V over
its whole sweep (vr at most 0.428 V), where the mismatch is under 0.3%.

**Fix.** None in the pump. The figure is kept as a listed miss of the bench's fixed window in the
record of the crossings, rather than narrowing the window.
