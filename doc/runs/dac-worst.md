# Run record: the loop at the worst DAC seed's steps (design review of the second loop, M2)

The DAC's budget asks that the loop's static error and spur hold at the worst mismatch seed. We run
the loop's equations (the model, not transistors) with the match bench's worst seed's measured DNL
at each major transition: the DAC is ideal except for that step, the ring needs the current halfway
up the step so that the code dithers across it, and the design (bp, g = Kc x LSB x T / fv, Ki, tau)
is the loop bench's at the same corner in the same run. 16,384 reference cycles a case, figures
from the last 8,192, a first-order delta-sigma bit with its zero at e = 0 and the integral filter's
six fraction bits. The static error is the tail's mean e; the tone is the largest line of e's
spectrum, as a sideband of the output clock (20 log10(pi x fv x amplitude)). The PFD's Delta and
the TDC's own zero are not in it, so the reference spur itself is the loop bench's figure.

## Run

    make dac-worst RUN=/tmp/ci6/main/build/signoff/inudriftlock

Commit d826462 (model/dac_worst.py) on the figures of the integration run of commit 9450461
(doc/runs/ci.md, 2026-12-21, 20:32 to 21:15 UTC): the match bench's worst seed and its DNL, and
the loop bench's design, at tt, ss and ff. Model, with that seed's measured steps.

- tt: bp 0.1409, g 0.4256 ps, Ki 0.25, tau 40.28 ps (loop bench's figures)
- ss: bp 0.1319, g 0.3492 ps, Ki 0.5, tau 51.75 ps (loop bench's figures)
- ff: bp 0.1438, g 0.4435 ps, Ki 0.25, tau 34.52 ps (loop bench's figures)

| corner | seed | transition | DNL (LSB) | static error, ideal / seed (ps) | e peak to peak, ideal / seed (ps) | codes (seed) | largest tone, ideal / seed |
|---|---|---|---|---|---|---|---|
| tt | 3 | 1 to 2 | -0.02 | -0.00 / +0.00 | 0.23 / 0.22 | 1 to 2 | -54.9 dBc at 125.00 MHz / -55.1 dBc at 125.00 MHz |
| tt | 3 | 3 to 4 | -0.06 | -0.00 / +0.00 | 0.23 / 0.22 | 3 to 4 | -54.9 dBc at 125.00 MHz / -55.4 dBc at 125.00 MHz |
| tt | 3 | 7 to 8 | -0.10 | -0.00 / +0.00 | 0.23 / 0.21 | 7 to 8 | -54.9 dBc at 125.00 MHz / -55.9 dBc at 125.00 MHz |
| tt | 3 | 15 to 16 | +0.05 | -0.00 / -0.00 | 0.23 / 0.24 | 15 to 16 | -54.9 dBc at 125.00 MHz / -54.4 dBc at 125.00 MHz |
| tt | 3 | 31 to 32 | -0.05 | -0.00 / +0.00 | 0.23 / 0.22 | 31 to 32 | -54.9 dBc at 125.00 MHz / -55.3 dBc at 125.00 MHz |
| tt | 3 | 63 to 64 | +0.23 | -0.00 / -0.00 | 0.23 / 0.28 | 63 to 64 | -54.9 dBc at 125.00 MHz / -53.1 dBc at 125.00 MHz |
| tt | 3 | 127 to 128 | -0.66 | -0.00 / +0.00 | 0.23 / 0.08 | 127 to 128 | -54.9 dBc at 125.00 MHz / -64.2 dBc at 125.00 MHz |
| tt | 3 | 255 to 256 | +0.15 | -0.00 / -0.00 | 0.23 / 0.26 | 255 to 256 | -54.9 dBc at 125.00 MHz / -53.7 dBc at 125.00 MHz |
| tt | 3 | 511 to 512 | +1.23 | -0.00 / +0.00 | 0.23 / 0.51 | 511 to 512 | -54.9 dBc at 125.00 MHz / -47.9 dBc at 125.00 MHz |
| ss | 3 | 1 to 2 | -0.01 | -0.00 / -0.00 | 0.19 / 0.18 | 1 to 2 | -55.1 dBc at 125.00 MHz / -55.2 dBc at 125.00 MHz |
| ss | 3 | 3 to 4 | -0.04 | -0.00 / -0.00 | 0.19 / 0.18 | 3 to 4 | -55.1 dBc at 125.00 MHz / -55.5 dBc at 125.00 MHz |
| ss | 3 | 7 to 8 | -0.09 | -0.00 / +0.00 | 0.19 / 0.17 | 7 to 8 | -55.1 dBc at 125.00 MHz / -55.9 dBc at 125.00 MHz |
| ss | 3 | 15 to 16 | +0.04 | -0.00 / -0.00 | 0.19 / 0.19 | 15 to 16 | -55.1 dBc at 125.00 MHz / -54.7 dBc at 125.00 MHz |
| ss | 3 | 31 to 32 | -0.04 | -0.00 / -0.00 | 0.19 / 0.18 | 31 to 32 | -55.1 dBc at 125.00 MHz / -55.5 dBc at 125.00 MHz |
| ss | 3 | 63 to 64 | +0.18 | -0.00 / -0.00 | 0.19 / 0.22 | 63 to 64 | -55.1 dBc at 125.00 MHz / -53.6 dBc at 125.00 MHz |
| ss | 3 | 127 to 128 | -0.51 | -0.00 / +0.00 | 0.19 / 0.09 | 127 to 128 | -55.1 dBc at 125.00 MHz / -61.2 dBc at 125.00 MHz |
| ss | 3 | 255 to 256 | +0.10 | -0.00 / -0.00 | 0.19 / 0.20 | 255 to 256 | -55.1 dBc at 125.00 MHz / -54.3 dBc at 125.00 MHz |
| ss | 3 | 511 to 512 | +0.95 | -0.00 / -0.00 | 0.19 / 0.36 | 511 to 512 | -55.1 dBc at 125.00 MHz / -49.3 dBc at 125.00 MHz |
| ff | 3 | 1 to 2 | -0.02 | -0.00 / -0.00 | 0.24 / 0.23 | 1 to 2 | -56.5 dBc at 125.00 MHz / -56.6 dBc at 125.00 MHz |
| ff | 3 | 3 to 4 | -0.06 | -0.00 / +0.00 | 0.24 / 0.22 | 3 to 4 | -56.5 dBc at 125.00 MHz / -57.0 dBc at 125.00 MHz |
| ff | 3 | 7 to 8 | -0.11 | -0.00 / -0.00 | 0.24 / 0.21 | 7 to 8 | -56.5 dBc at 125.00 MHz / -57.5 dBc at 125.00 MHz |
| ff | 3 | 15 to 16 | +0.06 | -0.00 / +0.00 | 0.24 / 0.25 | 15 to 16 | -56.5 dBc at 125.00 MHz / -55.9 dBc at 125.00 MHz |
| ff | 3 | 31 to 32 | -0.05 | -0.00 / -0.00 | 0.24 / 0.23 | 31 to 32 | -56.5 dBc at 125.00 MHz / -56.9 dBc at 125.00 MHz |
| ff | 3 | 63 to 64 | +0.26 | -0.00 / -0.00 | 0.24 / 0.30 | 63 to 64 | -56.5 dBc at 125.00 MHz / -54.5 dBc at 125.00 MHz |
| ff | 3 | 127 to 128 | -0.74 | -0.00 / -0.00 | 0.24 / 0.06 | 127 to 128 | -56.5 dBc at 125.00 MHz / -68.1 dBc at 125.00 MHz |
| ff | 3 | 255 to 256 | +0.17 | -0.00 / -0.00 | 0.24 / 0.28 | 255 to 256 | -56.5 dBc at 125.00 MHz / -55.1 dBc at 125.00 MHz |
| ff | 3 | 511 to 512 | +1.38 | -0.00 / -0.00 | 0.24 / 0.57 | 511 to 512 | -56.5 dBc at 125.00 MHz / -49.0 dBc at 125.00 MHz |


## Reading

- The worst seed (3 at every corner) steps 1.23 / 0.95 / 1.38 LSB too far at 511 to 512 (tt / ss
  / ff): the code dithers across a step of 2.2 to 2.4 LSB there.
- The static error does not move: the integral path holds the TDC's zero through the dither, and e
  stays inside tau (peak to peak at most 0.57 ps against 0.19 to 0.24 ps with an ideal step).
- The dither is a tone at fref/2, -47.9 / -49.3 / -49.0 dBc at the worst seed against -54.9 /
  -55.1 / -56.5 dBc with an ideal step, 13 dB or more below the specification's -35 dBc for the
  reference spur (a line at fref/2 is not the row's figure, which the loop bench gives at fref:
  -45.6 / -45.7 / -49.8 dBc in the same run).
- The seed's steps at the other transitions are within 0.74 LSB of ideal; a step short of one LSB
  (127 to 128) narrows the dither.
