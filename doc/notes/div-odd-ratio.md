# Divider: the TSPC cell never swallowed, so every odd ratio divided by one less

**Seen.** The first transistor run at an odd ratio (bench/divider.sp, tt, 0.70 V, 25 C, N = 17,
p[3:0] = 0001, 2 ps and 10 ps largest steps alike) counted 16 odiv edges in every div period:
2539.7 ps at 6.3 GHz (16 x 158.7 ps) and 5333.4 ps at 3 GHz (16 x 333.3 ps), so it is not a speed
limit. The even ratios 16, 18, 20 and 24 counted right (cells 1 to 3, the static idl_div23, swallow
correctly); only p0, the swallow of the first cell idl_div23_tspc, was lost. The previous record
ran N = 16, 20 and 24 only, which never set p0.

**Cause.** In both first stages of the TSPC cell the clocked PMOS sat on VDD and the data PMOS
next to the output (xq, xm). While ck is low the stack's inner nodes charge to VDD. In the swallow
cycle m is high for one ck period and falls just after the next rising edge; that turns on the
m-input PMOS while ck is high, which connects the charged inner nodes to xq, whose pull-down (q
and m both low now) is off. The charge shared onto xq turned on the second stage's data NMOS while
that stage evaluated, so q rose one input period early and the swallow was undone; the early q then
set m again the same way in flip-flop M (node states sampled every input period: xq low at the end
of the low phase, q high after the edge). With p = 0 the same path exists but shares less charge,
which is why the even ratios passed.

**Fix.** The clock PMOS moved next to the output in both first stages (VDD, data devices, clock
device, xq or xm), as it already was in the clocked pull-downs of the third stages: while ck is
high, xq and xm are cut off from every stack node and can only fall, which a positive-edge TSPC
stage 2 tolerates. Same devices and fins. After the fix (tt, 25 C, 10 ps largest step): N = 17
counts 17 at 6.3 GHz (2698.5 ps) and N = 23 counts 23 at 7.0 GHz (3286.0 ps); every ratio at
every corner is in the divider channels run record.

The operating point still converges after the fix (the keepers unchanged): `.op` of idl_divider
at N = 23 and of one idl_div23_tspc, ck held at 0 V and at 0.7 V, tt, 25 C (a scratch deck, not
committed), as the tuning and loop benches, which start from the operating point, need.
