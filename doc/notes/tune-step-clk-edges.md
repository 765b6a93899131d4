# Tuning bench: runs above a 4 ps step stopped at clk_out's edges

**Seen.** Cutting the tuning bench's CPU (design review of the first loop, L7), the run of bands 24
to 31 at code 0 from the CI run of 8ac3925 (tt, 0 C) was run by hand with larger steps. With a
fixed largest step of 5 ps it stopped at 4.52 ns with "timestep too small" (the step cut down to
6e-24 s, "trouble with node xbias.vb0"); so did the same deck with `itl4=40`, and with
`method=gear maxord=2` at 0.38 ns. With `chgtol=1e-16` and a largest step of 6.2 ps it stopped at
1.69 ns. In each case the last time points show clk_out starting an edge. At 3.3 ps and at 4 ps
the deck ran to its end (f within 0.017% of the CI run's 2.5 ps figures at every band, duty within
0.04 points).

**Cause.** A step that spans an edge of clk_out (the kit's extracted BUFx12f_ASAP7_75t_R and the
buffer's last stages switch in about 15 ps, with nodes of a few hundredths of a fF) leaves Newton's
method with no solution at any smaller step; more iterations or gear do not help. With
`chgtol` at node scale the step does shrink at these edges: `chgtol=1e-17` and 6 ps ran (8,668
time points against 11,969) but cost as much CPU as the fixed 2.5 ps step (more iterations a
point), and `chgtol=3e-17` at 6 ps cost as much as a fixed 4 ps step on the slow bands and 1.6
times as much on bands 8 to 15 at ss, 0 C (with f 0.06% low). The ring's own edges are slow (its
nodes carry 100 to 470 fF); the step is set by the buffer's.

**Fix.** The bench's sweep runs bands 0 to 7 and bands 8 to 31 apart, each at a largest step of a
fiftieth of the fastest predicted cycle in its run (the tooling notes' 50 steps a ring cycle for
frequency) and at most 4 ps. A run that stops early above 2.5 ps is run again once at 2.5 ps, and
the bench prints the count as step_reruns. It happened once in the six sign-off points of commit
e0276f7: ff, 0 C, bands 8 to 31 at code 0, at 3.28 ps, stopped at 6.17 ns ("trouble with node
pbr"); the run again at 2.5 ps reached its end (doc/runs/tune-cost.md). So the stop is not only
above 4 ps; the retry keeps the bench whole at the cost of that run's CPU twice over.
