# One corner's timing of the routed logic: openroad -exit flow/sta_corner.tcl, with IDL_CORNER
# (slow or fast), IDL_LIBS (that corner's Liberty) and IDL_RESULTS (the flow's results folder).

foreach lib $::env(IDL_LIBS) {
    read_liberty $lib
}
read_db $::env(IDL_RESULTS)/6_final.odb
read_sdc [file join [file dirname [info script]] idl_ctrl.sdc]
set_propagated_clock [all_clocks]
read_spef $::env(IDL_RESULTS)/6_final.spef

# The SDC is read in the kit's ps; the figures are printed in ns.
set_cmd_units -time ns
puts "idl corner $::env(IDL_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "idl end"
