# rtl: the bench counted every known output as a failure in Icarus

**Seen.** The first run of `tb/idl_integral_tb.sv` in Icarus 13.0 (`iverilog -g2012`) gave
`1 passed, 4814 failed`, with lines such as `dac 300 sat 0, expected dac 300 sat 0`.

**Cause.** The check was `if (!$isunknown({dac, sat}) && ...)`. In Icarus 13.0, `$isunknown` of a
concatenation of known values gave 1 inside that condition and in one `$display`, and 0 in
another `$display` (two small modules in a work folder show it); the negated form is not to be
trusted there.

**Fix.** The check uses `(^{dac, sat}) !== 1'bx`. Icarus and Verilator (`--binary --timing`) then
both give `4815 passed, 0 failed`. Two mutants of the block in a work folder were caught: no
saturation at the top (2204 passed, 2611 failed) and no preset on reset (72 passed, 4743 failed).
The reset bench planned in Icarus should not use `!$isunknown` either.
