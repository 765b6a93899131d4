# Model: d_cosim dropped the logic's ref edge when div's edge followed it within a picosecond

**Seen.** `make start` at 87af7db, tt, N = 24: the bench read boundary 5's Q_UP as 4327 and
boundary 6's as 4069, against the fitted ring's own 4093 and 3904 (5.7% and 4.2% off, where every
other share of every corner and channel lies within 1.1%). At 386a713, with the reads 4,000
cycles after the search instead of 8,000, the same run read them within 0.75%.

Runs by hand on the same fits (tt, 25 C, N = 24, kp 1, Ki 2^-2), reading BSEL, Q_UP 5, Q_UP 6,
Q_DN 5 and STATUS every 200 cycles after the search, with the bus and the logic's outputs taken
from ngspice's own event table:

- From 2,200 to 3,000 cycles after the search (lock rose at 2,455), four of ten reads were wrong:
  Q_DN 5 returned the word before it (3925, Q_UP 6's), STATUS returned 260 and then 261, BSEL 261
  and Q_UP 5 4371. STATUS has 8 bits and BSEL 5, so 260 and 261 are no word of the register
  block's: read data bit 8, set by the word before, did not clear when the address moved to
  STATUS, and stayed set until 2,408 cycles. The bus's address bits were right throughout.
- With d_cosim's output delay at 1 ps or 200 ps in place of 10 ps the same ten reads were right;
  at 500 ps the search's recorded shares were wrong. A copy of ngspice's Verilator shim that sends
  every output bit whenever any bit changes read the same wrong words.
- A copy of the cosim wrapper (not the product's) that echoes the logic's own address, ref and div
  inputs on its read-data outputs: the address the logic saw was right at every read, and its div
  input followed ddiv at every one of 314,307 edges, but its ref input missed 42 of 321,137 ref
  edges, every one in the loop after the search, and each with div's edge 0.7 to 0.8 ps after it
  (the loop's static error there). The logic's ref input then stayed low until ref's next falling
  edge, 2 ns later: the logic lost that ref cycle, and the read data of that cycle (rdata is a ref
  domain register) kept bits of the cycle before.

**Cause.** Inside ngspice's d_cosim code model: when two input events come a picosecond apart,
the first is dropped (no message is printed). The code model's own header says it has no support
for abandoning a time step (read in ngspice's source, src/xspice/icm/digital/d_cosim/cfunc.mod);
which of its paths drops the event was not traced. It is not the logic: the register block
cannot make 260 at STATUS's address, and the echoed inputs show the lost edge. A digital delay on
dref into the logic (a d_buffer of 1 ns) made it far worse: 11,831 ref and 5,466 div edges lost,
and the loop never locked, since its output events then fall between the analog time points.

**Fix.** The logic's ref clock in model/idl_loop_ctrl.cir is the reference a quarter period late
(1 ns at 250 MHz), from an analog source and bridge of its own, so its edges come at analog time
points and never within a picosecond of div's while |e| stays under 1 ns (in lock and in most of
acquisition; the free-running search keeps its long steps, where two edges in one step reach
d_cosim together). The logic's domains meet only through its synchronisers, so the skew changes
nothing in it, and the bus, set at ref's falling edges, is taken 3 ns after it changes and 1 ns
before it changes again. In the echo copy with this clock: 0 of 321,137 ref and 0 of 314,308 div
edges lost, and every read right.

**Not checked.** The search's free run was not checked edge by edge (its shares agree with the
fitted ring's within 1.1%). The integral filter's d_cosim block in the model and loop benches
has div as its only clock and no input within a picosecond of it (the TDC's bit changes about
80 ps after the later edge), and has not been checked with an echo. The start and ramp runs
before 49f5dcd (386a713, 8d70f7c, 87af7db) took the logic's ref clock from dref, where it could
lose a ref cycle whenever div's edge followed ref's within a picosecond; they are kept in their
records as made.
