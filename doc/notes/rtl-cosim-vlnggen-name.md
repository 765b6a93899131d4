# rtl: vlnggen named the library `.so` for SystemVerilog sources

**Seen.** `ngspice -- vlnggen --top-module idl_integral_cosim rtl/idl_integral_cosim.sv
rtl/idl_integral.sv` (ngspice 45, Verilator 5.046) built the block but wrote it as a hidden file
`.so`, with its work folder `_obj_dir`.

**Cause.** vlnggen names the library and its work folder after the first argument that ends in
`.v`; no argument ended in `.v`, so the name was empty.

**Fix.** The `cosim` target links `build/cosim/idl_integral_cosim.v` to the wrapper and passes
that link first, so the library is `build/cosim/idl_integral_cosim.so` (Verilator reads every
file as SystemVerilog whatever its extension). Built from a fresh clone with an empty HOME, twice:
the second run reports the library up to date.
