#!/usr/bin/env tclsh
# The logic (idl_ctrl) through the kit's stock OpenROAD flow on ASAP7 at the slow and fast corners.

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set flow_home $::env(FLOW_HOME)

if {$argc != 0} {
    puts stderr "flow: no argument is taken"
    exit 1
}

set sources {
    idl_ctrl.sv idl_regs.sv idl_seq.sv idl_band_search.sv idl_lockdet.sv
    idl_integral.sv idl_sync.sv idl_rstsync.sv idl_divcount.sv idl_arith.sv idl_xfer.sv
    idl_share_link.sv
}

# One thread: a second one costs more CPU in placement and clock tree synthesis, and in CI the
# flow shares two cores with the other benches (The logic's stock flow, section Cost). Global
# and detailed routing take every core (flow/idl_ctrl_route_threads.tcl), to keep the chain of
# stages inside CI's time.
set threads 1

# ---- ORFS variables
# The share table is the kit's fakeram7_64x21 macro. It has one Liberty view, at 0.7 V and 25 C,
# which both corners take; its GDS is an empty cell (the platform allows it for fakeram), so the
# DRC sees the routing to its pins and not its inside. A halo of 2 um keeps its pins reachable
# without walling off a block of a few thousand square microns. The core is filled to 65%: the
# flow costs the same as at 45% and routes as cleanly, and the DRC has a third fewer filler cells
# to check.
# The platform's default corner is the fast one: synthesis maps against the slow Liberty
# (CORNER WC), and every later step repairs both corners. ABC maps for the integral filter's
# 3.6 ns, its longest paths, instead of the first clock's period. Those paths miss 3.6 ns at the
# slow corner in RVT cells alone, so the repair may take LVT cells as well.
# Tie cells and the power grid's via stacks are the logic's own (flow/idl_ctrl_ties.tcl,
# flow/idl_ctrl_pdn.tcl): the platform's one tie an input and its M2 to M5 stacks brought about
# 8,700 of the kit's DRC items (The logic's stock flow, section Attempts at the kit's DRC).
set config [dict create \
    PLATFORM asap7 \
    ASAP7_USE_VT {RVT LVT} \
    DESIGN_NAME idl_ctrl \
    DESIGN_NICKNAME idl_ctrl \
    VERILOG_FILES [join [lmap f $sources {file join $root rtl $f}]] \
    SYNTH_HDL_FRONTEND slang \
    ABC_CLOCK_PERIOD_IN_PS 3600 \
    SDC_FILE [file join $root flow idl_ctrl.sdc] \
    CORNER WC \
    CORNERS "slow fast" \
    SLOW_LIB_FILES {$(WC_NLDM_LIB_FILES) $(ADDITIONAL_LIBS)} \
    FAST_LIB_FILES {$(BC_NLDM_LIB_FILES) $(ADDITIONAL_LIBS)} \
    ADDITIONAL_LEFS {$(PLATFORM_DIR)/lef/fakeram7_64x21.lef} \
    ADDITIONAL_LIBS {$(PLATFORM_DIR)/lib/NLDM/fakeram7_64x21.lib} \
    MACRO_PLACE_HALO {2 2} \
    CORE_UTILIZATION 65 \
    PLACE_DENSITY 0.75 \
    HOLD_SLACK_MARGIN 20 \
    SETUP_SLACK_MARGIN 20 \
    NUM_CORES $threads \
    SKIP_REPAIR_TIE_FANOUT 1 \
    POST_FLOORPLAN_TCL [file join $root flow idl_ctrl_ties.tcl] \
    PDN_TCL [file join $root flow idl_ctrl_pdn.tcl] \
    PRE_GLOBAL_ROUTE_TCL [file join $root flow idl_ctrl_route_threads.tcl] \
    PRE_DETAIL_ROUTE_TCL [file join $root flow idl_ctrl_route_threads.tcl] \
]

# ---- a clean run folder
set start [clock seconds]
foreach folder {results logs reports objects} {
    file delete -force [file join $work $folder]
}
file mkdir $work
set out [open [file join $work config.mk] w]
puts $out "# written by flow/idl_ctrl.tcl"
dict for {name value} $config {
    puts $out "export $name = $value"
}
close $out

# ---- the kit's DRC deck in flat mode
# The kit's deck asks for hierarchical mode (deep) on eight threads. On a block placed flat, its
# latch-up rule (ACTIVE.LUP.1, a 30 um sizing) then sets every cell against every other within
# 30 um, a cost that grows with the square of the cell count, and run 3's DRC did not end. The
# copy runs every rule in flat mode on one thread, and differs from the kit's deck only in those
# two lines. The platform sets KLAYOUT_DRC_FILE unconditionally, so only make's command line
# can replace it.
set kit_deck [file join $flow_home platforms asap7 drc asap7.lydrc]
set deck [file join $work asap7_flat.lydrc]
set in [open $kit_deck]
fconfigure $in -translation binary
set text [read $in]
close $in
foreach {pattern replacement} {{^deep(\r?)$} {flat\1} {^threads\(8\)(\r?)$} {threads(1)\1}} {
    if {[regsub -all -line $pattern $text $replacement text] != 1} {
        puts stderr "flow: the kit's DRC deck has no single line matching $pattern"
        exit 1
    }
}
set out [open $deck w]
fconfigure $out -translation binary
puts -nonewline $out $text
close $out

set make [list make -C $flow_home DESIGN_CONFIG=[file join $work config.mk] WORK_HOME=$work \
              KLAYOUT_DRC_FILE=$deck]
set log [file join $work flow.log]

# ---- each corner's Liberty, for the flow bench's own timing sessions
set out [open [file join $work corners.txt] w]
foreach line [split [exec {*}$make -s print-SLOW_LIB_FILES print-FAST_LIB_FILES] \n] {
    if {[regexp {^(SLOW|FAST)_LIB_FILES: (.+)$} $line -> corner files]} {
        puts $out "[string tolower $corner] $files"
    }
}
close $out

# ---- flow, and the kit's DRC of the routed block after it
# One make for both: a second one would find an RTL file edited during the run newer than the
# synthesis and start the flow again from it.
if {[catch {exec {*}$make finish drc >& $log}]} {
    puts stderr "flow: ORFS stopped, see $log"
    exit 1
}

# ---- ORFS can stop early with exit code 0, so every stage must have ended cleanly in this run
# and written its result. GNU time closes each stage's log with its CPU time, after a line
# "Command exited with non-zero status" when the stage failed.
set results [file join $work results asap7 idl_ctrl base]
set reports [file join $work reports asap7 idl_ctrl base]
set logs [file join $work logs asap7 idl_ctrl base]
set stages {
    1_1_yosys_canonicalize results 1_1_yosys_canonicalize.rtlil
    1_2_yosys results 1_2_yosys.v
    1_synth results 1_synth.odb
    2_1_floorplan results 2_1_floorplan.odb
    2_2_floorplan_macro results 2_2_floorplan_macro.odb
    2_3_floorplan_tapcell results 2_3_floorplan_tapcell.odb
    2_4_floorplan_pdn results 2_4_floorplan_pdn.odb
    3_1_place_gp_skip_io results 3_1_place_gp_skip_io.odb
    3_2_place_iop results 3_2_place_iop.odb
    3_3_place_gp results 3_3_place_gp.odb
    3_4_place_resized results 3_4_place_resized.odb
    3_5_place_dp results 3_5_place_dp.odb
    4_1_cts results 4_1_cts.odb
    5_1_grt results 5_1_grt.odb
    5_2_route results 5_2_route.odb
    5_3_fillcell results 5_3_fillcell.odb
    6_1_fill results 6_1_fill.odb
    6_1_merge results 6_final.gds
    6_report results 6_final.spef
    6_drc reports 6_drc.lyrdb
}
set record [open [file join $work stages.txt] w]
foreach {stage folder name} $stages {
    set path [file join $logs $stage.log]
    foreach file [list $path [file join $work $folder asap7 idl_ctrl base $name]] {
        if {![file exists $file] || [file mtime $file] < $start} {
            puts stderr "flow: $file is missing or older than this run, stage $stage did not finish"
            exit 1
        }
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {[regexp -line {^(Command exited with non-zero status|Command terminated by signal|\[ERROR)} $text]} {
        puts stderr "flow: stage $stage failed, see $path"
        exit 1
    }
    set times [regexp -all -inline -line \
        {^Elapsed time: ([0-9:.]+)\[h:\]min:sec\. CPU time: user ([0-9.]+) sys ([0-9.]+) } $text]
    if {[llength $times] != 4} {
        puts stderr "flow: stage $stage has [expr {[llength $times] / 4}] time lines, not one, see $path"
        exit 1
    }
    lassign $times -> elapsed user system
    set wall 0.0
    foreach part [split $elapsed :] {
        set wall [expr {$wall * 60 + [scan $part %f]}]
    }
    puts $record [format "%s %.2f %.2f %.2f" $stage $user $system $wall]
}
close $record
foreach path [list $results/6_final.odb $results/6_final.v $reports/6_finish.rpt $logs/6_report.json] {
    if {![file exists $path] || [file mtime $path] < $start} {
        puts stderr "flow: $path is missing or older than this run, the flow did not finish"
        exit 1
    }
}
# KLayout writes the report at the deck's end: a deck stopped early leaves no such line
set in [open [file join $logs 6_drc.log]]
set text [read $in]
close $in
set line "Writing report database: [file join $reports 6_drc.lyrdb] .."
if {[lsearch -exact [split $text \n] $line] < 0} {
    puts stderr "flow: the DRC's log does not say that it wrote its report, see [file join $logs 6_drc.log]"
    exit 1
}
puts "flow: finished, results in $results, each stage's CPU in [file join $work stages.txt]"
