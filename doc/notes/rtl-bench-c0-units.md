# rtl: the bench's "5% off" share was 4.3% and 5.7% off at the hop

**Seen.** Logic bench up to commit f9d4034: the hop5 cases wrote the ring's true share times 1.05
or 0.95, and the calibrated shares read 1.25% and 0.29% off the true ones; the shares rewritten
after a hop read 0.66 to 0.94% off, however long the loop had settled.

**Cause.** A share is a fraction of the ring current as the logic counts it, c0 + code with
c0 = I0/Ilsb from the C0 register. The register's reset value is 9,000; the model's ring has
I0/Ilsb = 1.75 mA / 193 nA = 9,067. The step a hop applies is q x (c0 + code), so a share in the
model's units applied with the register's c0 moves the code by (9,000 + c)/(9,067 + c) of what
it should: the "5% off" share gave steps 4.3% too large (to the slower band) and 5.7% too small
(to the faster band), and every read-back share carried the 0.7% offset. The hops were right;
the bench's bookkeeping was not.

**Fix.** Every case writes C0 = 9,067 before its start, as bring-up code writes the design's
I0/Ilsb (commit 6b1282f). The calibrated shares then read 0.53% and -0.36% off, the rewritten
ones 0.02 to 0.19% off, and a share written 5% off moves the hop's step by 5%. The to-slower
hop5 cases got worse (35.50 to 36.48 ps, two with lock cleared), the to-faster ones better
(28.78 to 29.89 ps).
