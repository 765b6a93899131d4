# InuDriftLock: divider run at tt

> Superseded by doc/runs/channels.md. This record's runs were made on the first cut's TSPC cell and an
> earlier form of bench/divider.sp (a run for each ratio and frequency in one deck), so its command no
> longer reproduces its table. Its statement that N = 17 to 23 count right came from a cycle-level
> model of the cell equations, not from transistors, and was wrong: on transistors every odd ratio
> counted one short until the TSPC cell was mended (doc/notes/div-odd-ratio.md).

Bench: the divider bench deck (a plain ngspice deck) on idl_buf and idl_divider (idl_div23_tspc and
three idl_div23). Source: a kit INVx2_ASAP7_75t_R supplied from vr = 0.5 V, fed by a 0-to-vr pulse
with 20 ps edges, with 4 fF of ring-node load. Loads: clk_out into BUFx12f_ASAP7_75t_R plus 5 fF
(10 fF on the buffer's output); div into INVx2_ASAP7_75t_R plus 2 fF. Trap, 2 ps maximum step, each
run started with `uic` from power-up and measured after 3 ns plus two div periods (div's period
over two periods, its high time and clk_out's duty over one cycle, power averaged to the end).
Schematic figures (no extraction); ngspice 45, one thread.

## Command

From the work folder (holding a `.spiceinit` with `set num_threads=1`, `set ng_nomodcheck` and
`osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi`):

    awk -v cells="BUFx12f_ASAP7_75t_R INVx2_ASAP7_75t_R" 'BEGIN{n=split(cells,c," ")}
      /^\.subckt/{keep=0; for(i=1;i<=n;i++) if($2==c[i] || index($2,"PM_" c[i] "%")==1) keep=1}
      keep{ if($0 ~ /^M[^ ]* /){sub(/^M/,"N"); gsub(/ W=[^ ]*/,"")} print } /^\.ends/{keep=0}' \
      $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp > kit_cells.sp
    ngspice -b /work/main/bench/divider.sp > bench_tt.log

Exit status 0, `failed_runs = 0`, 13.5 minutes on one core; every run reached its end time.

## tt, 0.7 V, 25 C, vr = 0.5 V

| f in | N | div period (ps) | cycles | div high (ps) | div duty | clk_out duty | buffer power | divider power | end (ns) |
|---|---|---|---|---|---|---|---|---|---|
| 5.0 GHz | 16 | 3200.00 | 16.0000 | 1600.86 | 50.03% | 49.76% | 33.5 uW | 16.3 uW | 19.960 |
| 5.0 GHz | 20 | 4000.00 | 20.0000 | 1601.23 | 40.03% | 49.77% | 33.7 uW | 14.8 uW | 24.200 |
| 5.0 GHz | 24 | 4800.00 | 24.0000 | 1601.37 | 33.36% | 49.76% | 33.6 uW | 14.4 uW | 28.440 |
| 6.3 GHz | 16 | 2539.69 | 16.0001 | 1270.65 | 50.03% | 49.85% | 42.2 uW | 19.9 uW | 16.461 |
| 6.3 GHz | 20 | 3174.60 | 20.0000 | 1271.03 | 40.04% | 49.87% | 42.4 uW | 18.8 uW | 19.826 |
| 6.3 GHz | 24 | 3809.52 | 24.0000 | 1271.16 | 33.37% | 49.87% | 42.5 uW | 18.5 uW | 23.191 |

div is high for 8 input cycles at every N (the swallowed cycles all fall in its low phase): duty
50% at N = 16, 40% at N = 20, 33% at N = 24, and at least 1.27 ns high at 6.3 GHz (>= 300 ps).
N = 17 to 23 were not run on transistors; a cycle-level model of the same two-flip-flop cell
equations (not committed) counted 16 to 31 for every code p[3:0].

## ss, 0.665 V, 105 C, 7 GHz (tried)

The same deck with the SS models, `.temp 105`, vdd = 0.665, cscale = rscale = 1.15 and the
frequency list cut to 7000 MHz (a copy in the work folder; the committed deck runs tt only):

| f in | N | div period (ps) | cycles | div high (ps) | div duty | clk_out duty | buffer power | divider power |
|---|---|---|---|---|---|---|---|---|
| 7.0 GHz | 16 | 2285.72 | 16.0001 | 1144.42 | 50.07% | 49.65% | 40.8 uW | 19.7 uW |
| 7.0 GHz | 20 | 2857.15 | 20.0000 | 1145.00 | 40.07% | 49.70% | 40.8 uW | 18.7 uW |
| 7.0 GHz | 24 | 3428.57 | 24.0000 | 1145.16 | 33.40% | 49.72% | 41.0 uW | 18.8 uW |

Exit status 0, `failed_runs = 0`, 4.4 minutes. The TSPC cell counts correctly at 7 GHz at ss and
105 C with vr = 0.5 V. Not run: ss at 0 C, ff, and any frequency above 7 GHz.

## Buffer over supply, vr and frequency (tt, by hand)

A scratch deck in the work folder (not committed): the same source and clk_out load, the buffer's
divider tap into one idl_div23_tspc; 12 ns from the operating point, measured over 8 to 12 ns.
Ring duty is the source's own duty at vr/2; the effective input load is the charge into the
buffer's input over a rising edge divided by the ring's swing.

| VDD | vr | gap | f | clk_out duty | odiv duty | ring duty at vr/2 | input load |
|---|---|---|---|---|---|---|---|
| 0.665 | 0.40 | 0.265 | 4.0 GHz | 50.11% | 49.65% | 44.7% | 0.33 fF |
| 0.665 | 0.40 | 0.265 | 6.3 GHz | 50.45% | 49.16% | 32.9% | 0.35 fF |
| 0.665 | 0.60 | 0.065 | 4.0 GHz | 49.66% | 50.09% | 49.0% | 0.31 fF |
| 0.665 | 0.60 | 0.065 | 6.3 GHz | 49.75% | 49.87% | 48.4% | 0.30 fF |
| 0.735 | 0.40 | 0.335 | 4.0 GHz | 50.31% | 49.50% | 44.7% | 0.35 fF |
| 0.735 | 0.40 | 0.335 | 6.3 GHz | 50.62% | 48.88% | 32.7% | 0.37 fF |
| 0.735 | 0.60 | 0.135 | 4.0 GHz | 49.75% | 50.06% | 49.0% | 0.32 fF |
| 0.735 | 0.60 | 0.135 | 6.3 GHz | 49.87% | 49.85% | 48.4% | 0.32 fF |

clk_out's duty stays within 49.6 to 50.7% for gaps of 0.065 to 0.335 V at tt: the AC-coupled,
self-biased first stage slices at the waveform's mean, so even the weak source's lopsided 33% ring
duty at vr = 0.4 V, 6.3 GHz comes out near 50%. The ring node sees 0.30 to 0.37 fF. Not run: the
other corners and temperature ends (the tuning bench prints clk_out's duty there).
