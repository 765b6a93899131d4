# Model: a bus read through d_cosim can return a word with bits of the word before it

**Seen.** `make start` at 87af7db, tt, N = 24: the bench read boundary 5's Q_UP as 4327 and
boundary 6's as 4069, against the fitted ring's own 4093 and 3904 (5.7% and 4.2% off, where every
other share of every corner and channel lies within 1.1%). At 386a713, with the reads 4,000
cycles after the search instead of 8,000, the same run read them within 0.75%.

Runs by hand on the same fits (tt, 25 C, N = 24, kp 1, Ki 2^-2), reading BSEL, Q_UP 5, Q_UP 6,
Q_DN 5 and STATUS every 200 cycles after the search, the bus's address and read data taken from
ngspice's own event table:

- From 2,200 to 3,000 cycles after the search (lock rose at 2,455), four of ten reads were wrong:
  Q_DN 5 returned the word before it (3925, Q_UP 6's), STATUS returned 260 and then 261, BSEL 261
  and Q_UP 5 4371. STATUS has 8 bits and BSEL 5, so 260 and 261 are no word of the register
  block's: read data bit 8, set by the word before, did not clear when the address moved to
  STATUS (at 2,232.5 cycles only bit 0 changed), and stayed set until 2,408 cycles while other
  bits changed around it. The address bits on the bus were right throughout.
- From 3,200 cycles on, every read was right, and in a copy of the bench that reads every word
  twice, eight cycles apart, all 134 reads were right and each pair equal.
- With d_cosim's output delay at 1 ps or 200 ps in place of 10 ps, the same ten reads were right.
  At 500 ps the search recorded Q_DN 3 to 7 as 4217, 4217, 4205, 4173 and 4330, none of them the
  ring's (boundary 7 is not measured by that search and keeps its reset value 2794 at 10 ps).
- A copy of ngspice's Verilator shim that sends every output bit whenever any bit changes (so that
  a bit lost on the way would be sent again) read the same wrong words: sending the bits again through
  d_cosim does not mend them.

**Cause.** Not found. The register block cannot produce 260 at STATUS's address, so the word
that ngspice holds is not the logic's, or the logic did not see the bus that ngspice drove; both
are on the far side of ngspice's d_cosim code model, whose own header says it has no support for
abandoning a time step (read in ngspice's source, src/xspice/icm/digital/d_cosim/cfunc.mod).
Which event is lost, and when, has not been traced. The error depends on the output delay and on
the run's time points, and was seen only near and after lock, when ref's and div's edges fall
within picoseconds of each other.

**What it touches.** Every model run with the logic in d_cosim: a read over the bus (the start
bench's shares), and possibly the band, code and pen bits that drive the ring's model. No check
of the runs catches a lost bit of the code: a lost low bit is a few codes for a cycle or so, which
the loop takes out; a lost high bit would be hundreds of codes and a slip, and none of the ramp
runs slipped at 100 us. The integral filter's d_cosim block in the model and loop benches is built
the same way and has not been checked for this.

**Fix.** None yet; listed in signoff/pending (model-cosim-words). The start bench's figure at tt,
N = 24, is printed as read.
