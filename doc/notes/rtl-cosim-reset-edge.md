# rtl: the cosim block held code 0 until the first div edge

**Seen.** `bench/cosim_smoke.sp` cut to 6 reference cycles (a copy with 0 running cycles and
readings at 1 ns and 3 ns), tt, with `build/cosim/idl_integral_cosim.so` built from the first
wrapper: code 0 at 1 ns, before the first div edge at 2 ns, and 512 at 3 ns. rst_n was low from
time 0. The same cause showed in Icarus: the first version of `tb/idl_integral_tb.sv` declared
`rst_n = 1'b0` and read `dac = x`, `sat = x` at 1 ns.

**Cause.** Silicon resets while rst_n is low (a level); a simulator runs
`always_ff @(posedge div or negedge rst_n)` only on an edge. In d_cosim, rst_n comes from an
adc_bridge that starts at 0, and Verilator's two-state variables start at 0, so there is no
falling edge: the flops keep Verilator's initial values (fresh = 0, acc = 0, so code 0) until a
div edge arrives while rst_n is still low. A deck that starts with rst_n high would never load
init_code at all.

**Fix.** The cosim wrapper (simulation only, never synthesised) sets `u_int.fresh = 1` in an
`initial` line, so the Verilated block powers up in its reset state (acc's reset value 0 is
already Verilator's initial value). The same copy of the deck then read 512 at 1 ns and at 3 ns.
The smoke bench now checks the code at 1 ns as well (`code_at_start`, expected 512). The bench
drives rst_n from 1 to 0 at time 0, so Icarus sees the edge. The RTL is unchanged: every flop
resets to a constant.
