# Run record: the bias's roots sized for matching (design review of the second loop, M1)

The bias block (analog/idl_bias.sp) sized so that I0's 3-sigma spread is at most 10% and its share
of the pump's Ip spread, through vbp, about 5% or less. Every figure here is from the schematic
(transistors, nothing drawn), ngspice 45, one thread. The cause and the fix are in the note on the
bias's matching (doc/notes/bias-matching.md).

## The design

| device | before | after | current at tt, 25 C | sigma of Vt |
|---|---|---|---|---|
| Nnd, NMOS diode | 2 fins, l=20n | 80 fins, l=200n, 12 kohm to VSS | 10 uA | 0.95 mV |
| Nnm, I0's leg | 6 fins, l=20n | 1000 fins, l=200n, 960 ohm | 125 uA (was 30) | 0.27 mV |
| Npd, I0's diode | 20 fins, l=20n | 200 fins, l=60n | 125 uA (was 30) | 1.10 mV |
| Np0, I0's source | 1200 fins, l=20n | 2949 fins, l=60n | 1.81 mA at vr 0.45 V | 0.29 mV |
| Nnmc, vbp's leg | 12 fins, l=20n | 640 fins, l=200n, 1.5 kohm | 80 uA (was 60) | 0.34 mV |
| Npc, vbp's diode | 20 fins, l=20n | 158 fins, l=160n | 80 uA (was 60) | 0.76 mV |
| Npn, vbn's feed | (vbn was Nnd's gate) | 40 fins, l=160n, from vbp | about 20 uA | |
| Nnn, vbn's diode | | 4 fins, l=20n | about 20 uA | |

The filters (Rf0 and Cf0 on vb0, Cfp across vbp, Rfn and Cfn on vbn) are unchanged. The bias
draws 224 uA besides I0 and iref at tt, 25 C (92 uA before).

## The match bench (the figures that count)

    signoff sim signoff/inudriftlock.toml match --corner tt -j 1 --out build/match_tt
    signoff sim signoff/inudriftlock.toml match --corner ss -j 1 --out build/match_ss
    signoff sim signoff/inudriftlock.toml match --corner ff -j 1 --out build/match_ff
    signoff sim signoff/inudriftlock.toml match --corner ss --at temp=0 -j 1 --out build/match_ss0
    signoff sim signoff/inudriftlock.toml match --corner ff --at temp=105 -j 1 --out build/match_ff105

Branch h-bias at ac2e849 (the bias of 6d6e116 with the match bench of 8f09cf2 picked onto it),
2026-12-21, 19:41 to 19:48 UTC. ip_3sigma_pct holds the pump's own mismatch too; the pump is
being resized on another branch.

| corner | vr (V) | i0_nominal_ma | i0_3sigma_pct | seeds' I0, least / most | ip_nominal_ua | ip_3sigma_pct | cpu_seconds |
|---|---|---|---|---|---|---|---|
| tt, 25 C | 0.432 | 1.8179 | 5.53 | -4.55 / +3.09% | 204.01 | 14.09 | 77 |
| ss, 105 C | 0.450 | 1.7483 | 4.09 | -3.32 / +2.28% | 182.55 | 10.36 | 75 |
| ff, 0 C | 0.416 | 1.8822 | 6.44 | -5.28 / +3.60% | 223.53 | 16.43 | 77 |
| ss, 0 C | 0.450 | 1.6996 | 5.49 | -4.60 / +3.06% | 177.68 | 13.75 | about 75 |
| ff, 105 C | 0.416 | 1.9790 | 4.84 | -3.82 / +2.79% | 236.11 | 12.68 | about 75 |

match_i0 is met at every corner. Before, the same bench on fee85a5's bias (written back into the
working copy for the run, then restored; `--out build/match_tt_before`, 2026-12-21 20:00 UTC):
I0 1.8309 mA with 3 sigma 83.69% (mean shift +1.96%) and Ip 203.71 uA with 83.05% at tt, 78 s of
CPU.

## The bias's share of Ip (scratch script)

The match bench cannot separate the bias's part of Ip from the pump's, so a scratch script (not in
the repository, /tmp/h-bias/mc.py) ran the bias alone: the bias's devices only get `delvtrand`
(numpy default_rng(20261220 + k), k = 1 to 30, the law above), iref from the tuning bench's PMOS
mirror, I0 into vr held at 0.45 V, and a noiseless consumer on vbp (20 fins, l=20n, |Vds| 0.25 V).
One ngspice process a corner, operating points only, about 1 s of CPU each. Run 2026-12-21 on the
circuit of 6d6e116.

| corner | I0 nominal (mA) | I0 3 sigma | consumer on vbp, 3 sigma |
|---|---|---|---|
| tt, 25 C, before (fee85a5) | 1.8081 | 83.95% | 86.96% |
| tt, 0 C | 1.7947 | 5.96% | 4.02% |
| tt, 25 C | 1.8082 | 5.53% | 3.78% |
| tt, 105 C | 1.8700 | 4.46% | 3.12% |
| ss, 0 C | 1.6996 | 5.50% | 3.69% |
| ss, 105 C | 1.7483 | 4.09% | 2.85% |
| ff, 0 C | 1.8679 | 6.42% | 4.42% |
| ff, 105 C | 1.9615 | 4.82% | 3.45% |

One device at a time at +1 sigma (tt, 25 C): I0 moves -0.57% (Nnd), +0.17% (Nnm), -2.16% (Npd),
+0.58% (Np0); the consumer moves -0.51% (Nnd), +0.19% (Nnmc), -1.08% (Npc). vbn's consumer (1 fin,
l=20n) spreads by 3 sigma 53% (the 4-fin diode), against 91% before.

## Design attempts (scratch script, tt, 25 C unless named)

Each attempt's sizes were tried with the scratch script above (30 seeds, or one device at +1 sigma
at a time for the "rss" figures), 2026-12-21, on this branch's working copy. Every attempt uses the
degenerated l=200n NMOS roots (0.12 V across each source resistor; the diode 40 fins in attempt 1,
80 fins after) and vbn's own diode.

| attempt | I0's pair | Ipd | vbp's diode | I0 3 sigma | consumer 3 sigma | vdssat, ss 105 C | noise (below) | why not kept |
|---|---|---|---|---|---|---|---|---|
| 1 | l=80n, 196 / 3655 fins | 100 uA | l=80n, 150 fins, 143 uA | 4.9% (30 seeds) | 5.4% (30 seeds) | +11.3 mV | not run | source margin at ss 105 C near 7 mV; vbn's feed at l=20n moved its consumers by -7 to +12% over corners; 270 uA |
| 2 | l=80n, 283 / 5197 fins | 100 uA | l=160n, 119 fins, 60 uA | 5.7% (rss) | 4.1% (rss) | -3.1 mV | +11% | I0's source at 1.5 x the fins: gm 19% higher, so Rf0's noise reaches vr 19% larger |
| 3a | l=60n, 203 / 2946 fins | 127 uA | as 2 | 6.9% (rss) | 4.1% (rss) | +7.1 mV | +2.5% | kept, with rounder sizes |
| 3b | l=60n, 221 / 3386 fins | 120 uA | as 2 | 6.9% (rss) | 4.1% (rss) | +1.2 mV | +6% | noise |
| 3c | l=40n, 356 / 2342 fins | 280 uA | as 2 | 6.8% (rss) | 4.1% (rss) | -1.4 mV | +5% | noise and 150 uA more |
| 4 | l=60n, 200 / 2949 fins | 125 uA | as 2 | 5.5% (30 seeds) | 4.3% (30 seeds), 5.1% at ff 0 C | +7.1 mV | | consumer above 5% at ff 0 C |
| 5 (6d6e116) | as 4 | 125 uA | l=160n, 158 fins, 80 uA | 5.5% (30 seeds) | 3.8% (30 seeds), 4.4% at ff 0 C | +7.1 mV | | kept |

"rss" is 3 x the root of the summed squares of the one-device moves. "noise" is a scratch estimate
at ss 105 C, against the circuit before: the `.noise` current into vr held at 0.4535 V, weighted by
1/f^2 and by a loop's |1/(1+L)|^2 (6 MHz, zeta 1) from 10 kHz to 100 MHz. It is not the jitter
budget's method. In it the old circuit's I0 noise is Rf0 47%, Np0 45%, the NMOS diode 4%.

## Nominal operating point against the circuit before (scratch script)

The same script without mismatch, vr 0.45 V; the change against fee85a5's circuit at the same
corner.

| corner | I0 | an l=20n fin on vbp | an l=20n fin on vbn | vbp | I0 source's vdssat |
|---|---|---|---|---|---|
| tt, 0 C | +0.91% | +0.45% | +0.26% | -0.2 mV | +4.5 mV |
| tt, 25 C | +0.01% | +0.10% | +0.71% | -0.1 mV | +4.8 mV |
| tt, 105 C | -2.30% | -1.09% | +2.76% | +1.0 mV | +5.8 mV |
| ss, 0 C | +3.11% | -1.95% | -2.57% | +1.3 mV | +5.7 mV |
| ss, 105 C | +0.30% | -2.90% | -0.44% | +2.7 mV | +7.1 mV |
| ff, 0 C | -2.59% | +1.27% | +2.45% | -0.8 mV | +2.7 mV |
| ff, 105 C | -5.78% | -0.68% | +5.21% | +0.5 mV | +3.8 mV |

I0 stays within 1% of the old circuit's at tt 0 and 25 C and at ss 105 C only; elsewhere it moves
toward its tt value (the note gives the cause). This misses the brief's "within 1% at every corner
and temperature".

## Tuning bench at ss and ff

    signoff sim signoff/inudriftlock.toml tune --corner ss -j 1 --out build/tune_ss
    signoff sim signoff/inudriftlock.toml tune --corner ff -j 1 --out build/tune_ff

Commit 6d6e116, 2026-12-21, 19:23 to 19:40 UTC, one temperature after the other. Each cell: before
(the cheaper sweep's run at tt, ss and ff, the tuning cost record) / after.

| figure | ss 0 C | ss 105 C | ff 0 C | ff 105 C |
|---|---|---|---|---|
| fmin_ghz (at most 4.0) | 2.0058 / 2.0454 | 2.1698 / 2.1706 | 3.2652 / 3.1390 | 3.6188 / 3.4218 |
| fmax_ghz (at least 6.0) | 6.7395 / 6.8695 | 7.0202 / 7.0375 | 9.4689 / 9.2531 | 10.0645 / 9.6941 |
| overlap_pct (at least 15) | 30.76 / 30.00 | 30.32 / 30.90 | 47.57 / 53.07 | 47.82 / 53.73 |
| source_margin_v (at least 0) | 0.048 / 0.0382 | 0.018 / 0.0097 | 0.1773 / 0.1772 | 0.1528 / 0.1561 |
| vbp_shift_codes (under 1) | 0.005 / (not printed) | 0.191 / 0.132 | 0.006 / 0.004 | 0.227 / 0.150 |
| vdd_minus_vr_min_v | 0.1633 / 0.1600 | 0.1718 / 0.1713 | 0.2756 / 0.2787 | 0.2846 / 0.2920 |
| clk_duty_pct | 51 / 50.97 | 50.63 / 50.66 | 51.26 / 51.30 | 51.26 / 51.26 |
| cpu_seconds | 260 / about 180 | 245 / 182 | 276 / 278 | 230 / 217 |

Met at both corners and temperatures: fmin, fmax, band overlap, the source margin and the vbp
check. The least source margin (ss 105 C) fell from 18 to 9.7 mV, as the higher vdssat of the l=60n
source predicts. fmin at ff 105 C gains 0.2 GHz of margin and fmax at ss 0 C gains 0.13 GHz.

**The ss 0 C run failed** after printing its figures: "clk_out duty not measured at every point"
(band 8, code 1023). Its count window ran from one falling crossing of o1 to another (4.7596 to
5.6417 ns), and clk_out's rising crossings fell 0.4 ps before the first and 0.1 ps after the last,
so only two whole clk_out periods lay inside, one short of the bench's three. The bench reads the
duty on the ring's count window, which an edge of clk_out can straddle at any corner where the two
line up; the figures above are the run's own, printed before the check. The bench is not this
block's file; the note on the duty window (doc/notes/tune-duty-window.md) gives the cause and a
fix for its owner.

## Range at the 3-sigma extremes of I0

An equivalent run, not the bench's own: the tuning bench's sweep (bench/tune.py's `sweep`, imported
unchanged by a scratch script, /tmp/h-bias/extreme.py) with the bench's iref source scaled so that
I0 sits at the match bench's 3-sigma extreme at that corner. The same factor scales every current
mirrored from vbp, the DAC's span included, so the run also takes the DAC span to the bias's share
of its extreme. The DAC's own mismatch (its span's 3 sigma is 250% on today's DAC cells, being
resized on another branch) is not in it. The seeds' own extremes lie inside the factors used (ss
0 C -4.60%, ff 105 C +2.79%). The header and cells are those of the tuning runs above (6d6e116),
2026-12-21, 19:50 to 19:59 UTC, one ngspice process at a time.

| case | iref | fmin_ghz | fmax_ghz | overlap_pct | source_margin_v | cpu_seconds |
|---|---|---|---|---|---|---|
| ss 0 C, I0 at -3 sigma (-5.49%) | 9.451 uA | 1.9741 | 6.6557 (at least 6.0) | 30.62 | 0.0450 | 265 |
| ff 105 C, I0 at +3 sigma (+4.84%) | 10.484 uA | 3.5243 (at most 4.0) | 9.9416 | 53.21 | 0.1500 | 255 |

Both extremes keep the range and the overlap: fmax 6.66 GHz at ss 0 C and fmin 3.52 GHz at ff
105 C, 11% and 12% inside the specification's limits.

The same sweep on the merged blocks (the bias, DAC, pump and comparator sized for matching, commit
9450461), as `make range-extremes TUNE_RUN=/tmp/ci6/main/build/signoff/inudriftlock/spec/tune`
(bench/range_extremes.py at b431d23, the header and cells of the 6-core CI run of 9450461,
doc/runs/ci.md), 2026-12-21, 21:21 to 21:25 UTC, schematic. The DAC's own span now spreads by
1.1 to 1.75% (one sigma, doc/runs/match-dac.md), which the run leaves out:

| case | iref | fmin_ghz | fmax_ghz | overlap_pct | source_margin_v | cpu_seconds |
|---|---|---|---|---|---|---|
| ss 0 C, I0 at -3 sigma (-5.49%) | 9.451 uA | 1.9741 | 6.7233 (at least 6.0) | 38.44 | 0.0542 | 240 |
| ff 105 C, I0 at +3 sigma (+4.84%) | 10.484 uA | 3.5243 (at most 4.0) | 9.8885 | 50.35 | 0.1591 | 226 |

## Noise: the jitter estimate at ss

    signoff sim signoff/inudriftlock.toml model --corner ss -j 1 --out build/model_ss

Commit 54dde62, 2026-12-21, 20:01 to 20:12 UTC, 634 s of CPU. An estimate (the model bench's
jitter budget), schematic. **jitter_ps 1.156**, met (stretch 4 ps met too). The channel: N = 24 at
105 C, band 2, code 446, kp 2, Ki 2^-1, bp 0.1408, k_vr 0.938 Kc. By source (ps): bias 0.940, ring
0.461, DAC 0.347, TDC bits 0.252, iref 0.224, the rest under 0.06 each. bandwidth 6.59 to 7.50 MHz
and peaking 0.65 to 0.90 dB over the channels, both met.

Before, the same bench at the same commit with fee85a5's bias written back into the working copy
until the bench had written its netlist (`--out build/model_ss_before`, 20:14 to 20:24 UTC, 587 s
of CPU): **jitter_ps 1.226**; bias 0.986, ring 0.498, DAC 0.392, TDC bits 0.267, iref 0.232 ps. Its
channel: band 2, code 468, kp 1, Ki 2^-1, bp 0.1211, k_vr 0.902 Kc; bandwidth 6.02 to 7.66 MHz,
peaking 0.72 to 1.16 dB.

The bias's own part fell from 0.986 to 0.940 ps. Part of the change is the channel's: I0's source
has 2.4 times the output resistance, so k_vr rose from 0.902 to 0.938, and the bench's design step
took kp 2 (bp 0.141) where it took kp 1 (bp 0.121), a wider loop that suppresses more of the
in-band noise. The scratch `.noise` estimate above, which holds the loop fixed, gives the bias's
noise current into vr 2.6% higher.

## The bias's start

`make bias-start` at 54dde62 (2026-12-21 20:14 UTC, 95 s of CPU; the bias start record): every run
passes, and the slowest, ss 0 C, is within one DAC step after 35.95 us (35.89 us before). The start
wait (TWAIT, 65.5 us) keeps its margin.
