# ASAP7: times in ps, loads in fF

# ---- clocks
# div is the divided ring clock. In lock it has one edge a reference cycle, but during the band
# search the ring sweeps its bands while the edge counter runs, up to 9.64 GHz / 16 = 0.60 GHz
# (1.66 ns) at ff 0 C. Its logic is held to 1.5 ns, 10% beyond that.
set ref_period 4000
set div_period 1500
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div -period $div_period [get_ports div]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# ---- derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- ports
set bus_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set status_outputs [get_ports {reg_rdata[*] lock lol cal_fail}]
set analog_outputs [get_ports {band[*] dac[*] p[*] kp[*] pen}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

set_input_delay -clock ref_clk -max [expr {0.2 * $ref_period}] $bus_inputs
set_input_delay -clock ref_clk -min [expr {0.05 * $ref_period}] $bus_inputs
set_output_delay -clock ref_clk -max [expr {0.2 * $ref_period}] $status_outputs
set_output_delay -clock ref_clk -min 0 $status_outputs

# The TDC decides its bit on div's edge, and the integral filter takes it on the next one.
set_input_delay -clock div -max [expr {0.3 * $div_period}] [get_ports tdc_bit]
set_input_delay -clock div -min [expr {0.05 * $div_period}] [get_ports tdc_bit]

# Band, code, ratio and pump setting are levels into the analog IP, launched by either clock
# (band and code by div in lock, by ref_clk during the search). Each must settle within 1.2 ns
# of its launching edge.
set_max_delay -ignore_clock_latency 1200 -to $analog_outputs

# ---- integral filter
# idl_integral and its enables' synchroniser share the filter's reset, which holds them unless the
# loop runs, and div then runs at the reference rate. Their paths, and tdc_bit into the filter, are
# held to 3.6 ns, 10% inside the reference period.
set lock_period 3600
set integral [get_cells u_int.*]
set integral_domain [get_cells {u_int.* u_sync_en.q*}]
set_max_delay $lock_period -from $integral_domain -to $integral
set_max_delay $lock_period -from [get_ports tdc_bit] -to $integral

# ---- asynchronous reset
# rst_n asserts at once and is released through idl_rstsync in each domain. It is bounded to
# one reference period wherever it goes.
set_max_delay -ignore_clock_latency $ref_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ---- crossings
# Each is bounded by what its scheme needs and has no hold check, because the receiving flop
# may take either value.
proc crossing {bound from to} {
    set_max_delay -ignore_clock_latency $bound -from $from -to $to
    set_false_path -hold -from $from -to $to
}

# The Gray count's bits must arrive within one div period, in the order they changed. Synthesis
# merges the top bit of the Gray count with the binary count's, so the paths are taken by clock.
crossing $div_period [get_clocks div] [get_cells u_sync_cnt.s1*]

crossing $ref_period [get_ports tdc_bit] [get_cells u_sync_bit.s1*]

# The rewrite's held data (boundary, q_dn, q_up) must settle within one reference period, as
# the toggle takes two more reference edges to be written.
crossing $ref_period [get_cells u_int.wr_tgl*] [get_cells u_sync_wr.s1*]
crossing $ref_period [get_cells {u_int.wr_bnd* u_int.wr_q_dn* u_int.wr_q_up*}] [get_clocks ref_clk]

# CTRL's enables and the override flag into div, two flops each
crossing $div_period [get_clocks ref_clk] [get_cells u_sync_en.s1*]

# The integral filter's reset asserts from loop_on_q at once and is released on div
crossing $div_period [get_clocks ref_clk] [get_cells u_rs_int.*]

# Quasi-static words, not synchronised. The integral filter's configuration and the share table
# at the present band change only while the filter is in reset or between hops, and band and code
# are read back as status only. Each is bounded like the paths that read it.
crossing $lock_period [get_clocks ref_clk] $integral
crossing $ref_period $integral [get_cells u_regs.rdata*]
