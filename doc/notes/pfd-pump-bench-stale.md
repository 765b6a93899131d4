# Bench pfd_pump: the pump at the cell's default nu, iref through a resistor

**Seen.** Before its runs at the corners' crossings, bench/pfd_pump.py still instantiated idl_pump
without nu, so it measured the cell's default (nu = 8) where idl_pll places nu = 4, and it fed the
bias block's iref from VDD through 36.3 kohm times rscale. Its record at tt (doc/runs/pfd-pump-tt.md)
is of that form.

**Cause.** The bench was written for the first pump and run by hand at tt only. The resistor made
iref, and with it every current of the bench, follow rscale and VDD, which no other bench does
(they feed 10 uA through a PMOS mirror).

**Fix.** The bench takes nu from the idl_pump instance in analog/idl_pll.sp and fails when there is
none, and feeds iref through the same bench PMOS mirror as the tuning and match benches. It prints
cpu_seconds, and runs through signoff as bench `pfd_pump` of bench/crossings.toml (outside CI; the entry is now in bench/sweeps.toml).
