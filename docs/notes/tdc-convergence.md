# TDC: operating point and time-step failures

**Seen.** (1) With the bench's ground as VSS, the operating point failed with "singular matrix" at
the inner nodes of `idl_tdc_delay`'s load devices (drain, source and bulk all on a rail) and of a
dummy device in `idl_tdc_cp` (drain and source both on vcm). (2) The divider and the TDCs together
did not find an operating point (gmin and source stepping both failed) although each did alone.
(3) With a 5 ps maximum step, runs through `idl_buf` stopped at 1 to 9 ns with "timestep too small"
at the buffer's input node, with ngspice's exit code 0.

**Cause.** (1) A device whose channel terminals are shorted leaves the model's inner nodes without
a defined voltage. (2) Not found; `.option rshunt=1e10` made N = 16 converge but not N = 24 (p3 high). (3) The buffer's input is
AC-coupled through an ideal capacitor; trap at 5 ps steps does not converge there.

**Fix.** (1) The loads are dummy inverters with their own output node (and wire load), the dummy
in the pump has its drain on a local node. (2) The bench ramps the supply from 0 in 200 ps and starts from zero
(`uic`, with vint and vcm set to VDD/2); the first WARM = 4 reference cycles are not counted. (3) The bench's maximum step is 2 ps; the bench checks the last time point of every
run against its stop time.
