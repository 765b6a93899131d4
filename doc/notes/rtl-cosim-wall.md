# rtl: `make cosim` failed once the integral filter had hop ports

**Seen.** `make cosim` after the band hop was added to rtl/idl_integral.sv: `cosim: vlnggen failed`,
with `%Error: Exiting due to 12 warning(s)` in build/cosim/vlnggen.log.

**Cause.** The target runs vlnggen with -Wall, where warnings stop the build. The wrapper left the
new outputs unconnected (`.band ()`, PINCONNECTEMPTY), and the hop's arithmetic has bits that are
dropped on purpose (the product's bits under the 10.6 LSB, a clamped sum's carry, the divider's
remainder's top bit) or unused with hop_en low (UNUSEDSIGNAL). The filter also needs
rtl/idl_udiv.sv now, which the target did not pass.

**Fix.** The wrapper connects the hop's outputs to named, unused nets; each dropped bit is declared
between `verilator lint_off UNUSEDSIGNAL` / `lint_on` with the reason beside it; COSIM_SRC and the
vlnggen line take rtl/idl_udiv.sv. `make cosim` then built build/cosim/idl_integral_cosim.so
with no warning, and the integral filter's bench still gave `4815 passed, 0 failed` in Icarus
and in Verilator. The block was not run in ngspice here.
