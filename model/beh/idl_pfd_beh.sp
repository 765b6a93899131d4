* idl_pfd_beh: behavioural stand-in for idl_pfd (same ports), for closing the loop before the
* transistor block is swapped in, and for nothing else. Tri-state PFD of two XSPICE flops with D
* high, reset by up.dn through a 15 ps delay, held in reset while pen is low.
.subckt idl_pfd_beh VDD VSS ref div pen up dn upb dnb
Aadc [ref div pen] [dref ddiv dpen] pfdb_adc
Aone one pfdb_one
Aff1 one dref NULL rst dup dupb pfdb_ff
Aff2 one ddiv NULL rst ddn ddnb pfdb_ff
Aand [dup ddn] rboth pfdb_and
Anpen dpen npen pfdb_inv
Aor [rboth npen] rst pfdb_or
Adac [dup ddn dupb ddnb] [up dn upb dnb] pfdb_dac
.model pfdb_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model pfdb_one d_pullup(load=0)
.model pfdb_ff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model pfdb_and d_and(rise_delay=15e-12 fall_delay=1e-12)
.model pfdb_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model pfdb_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pfdb_dac dac_bridge(out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12)
.ends idl_pfd_beh
