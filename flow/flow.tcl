#!/usr/bin/env tclsh
# flow/flow.tcl: rx_logic through the ASAP7 platform of OpenROAD-flow-scripts (synthesis to the routed,
# filled layout), then the figures of the run as `name = number` lines.
#   tclsh flow/flow.tcl ?TARGET?   TARGET: "finish" (default: the whole flow, then the figures), an earlier
#                                  stage of the flow's make ("synth", "floorplan", "place", "cts", "route"),
#                                  or "figures ?STAGE?" (the figures of a run already made, from the
#                                  database STAGE, default 6_final; an earlier one, e.g. 4_cts, has no DRC
#                                  count, so the command then exits 1)
# Environment: FLOW_HOME (default /opt/orfs/flow), BADSINC_FLOW_DIR (run folder, default build/flow),
# NUM_CORES (threads of Yosys and OpenROAD, default 2).
# Exit status 1 when the flow fails or a figure cannot be read.
set root [file dirname [file dirname [file normalize [info script]]]]
set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
set work [expr {[info exists ::env(BADSINC_FLOW_DIR)] ? $::env(BADSINC_FLOW_DIR) : "$root/build/flow"}]
set cores [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : 2}]
set target [expr {$argc > 0 ? [lindex $argv 0] : "finish"}]
set stage [expr {$argc > 1 ? [lindex $argv 1] : "6_final"}]
file mkdir $work

set make [list make -C $flow_home DESIGN_CONFIG=$root/flow/config.mk BADSINC=$root WORK_HOME=$work \
              NUM_CORES=$cores]
set cpu_s 0.0

# Run a command under GNU time; add its CPU seconds (user + system, children included) to cpu_s.
proc timed {args} {
    global work cpu_s
    set tf $work/time.txt
    set rc [catch {exec /usr/bin/time -f "%U %S" -o $tf {*}$args 2>@ stderr} out]
    if {[file exists $tf]} {
        set f [open $tf]; set t [lindex [split [string trim [read $f]] \n] end]; close $f
        if {[llength $t] == 2} { set cpu_s [expr {$cpu_s + [lindex $t 0] + [lindex $t 1]}] }
    }
    return [list $rc $out]
}

if {$target ne "figures"} {
    set t0 [clock milliseconds]
    set rc [catch {exec /usr/bin/time -f "%U %S" -o $work/time.txt {*}$make $target >@ stdout 2>@ stderr} msg]
    set f [open $work/time.txt]; set t [lindex [split [string trim [read $f]] \n] end]; close $f
    if {[llength $t] == 2} { set cpu_s [expr {[lindex $t 0] + [lindex $t 1]}] }
    puts "flow.wall_s = [expr {([clock milliseconds] - $t0) / 1000.0}]"
    if {$rc} {
        puts "flow.cpu_s = $cpu_s"
        puts stderr "flow: make $target failed: $msg"
        exit 1
    }
    if {$target ne "finish"} { puts "flow.cpu_s = $cpu_s"; exit 0 }
}

# The figures, from the routed database with the flow's parasitics and written SDC, each corner alone in
# its session (a divided clock's latency mixes corners when both are loaded).
set rep [open $work/figures.tcl w]
puts $rep {
set c [lindex $::env(CORNERS) 0]
if {$c eq "slow"} {
    puts "flow.setup_slack_ps = [format %.1f [sta::worst_slack -max]]"
} else {
    puts "flow.hold_slack_ps = [format %.1f [sta::worst_slack -min]]"
    set n 0
    set a 0.0
    foreach inst [[ord::get_db_block] getInsts] {
        set m [$inst getMaster]
        if {[$m isFiller] || [string match "TAPCELL*" [$m getName]]} { continue }
        incr n
        set a [expr {$a + [ord::dbu_to_microns [$m getWidth]] * [ord::dbu_to_microns [$m getHeight]]}]
    }
    puts "flow.cells = $n"
    puts "flow.cell_area_um2 = [format %.2f $a]"
    set core [[ord::get_db_block] getCoreArea]
    puts "flow.core_area_um2 = [format %.2f [expr {[ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]]}]]"
}
exit
}
close $rep
set figs {}
foreach corner {slow fast} {
    lassign [timed {*}$make CORNERS=$corner open_$stage.odb GUI_TIMING=1 < $work/figures.tcl] rc out
    foreach line [split $out \n] {
        if {[regexp {^(flow\.[a-z0-9_]+) = (-?[0-9.eE+-]+)$} $line -> name value]} { dict set figs $name $value }
    }
    if {$rc} { puts stderr "flow: the figures at $corner failed: $out"; exit 1 }
}
# DRC: the violations the detailed router left (its report lists each under "violation type:")
set drc $work/reports/asap7/rx_logic/base/5_route_drc.rpt
if {$stage eq "6_final" && [file exists $drc]} {
    set f [open $drc]; set n 0
    while {[gets $f line] >= 0} { if {[string match "violation type:*" [string trim $line]]} { incr n } }
    close $f
    dict set figs flow.drc_violations $n
} elseif {$stage eq "6_final"} {
    puts stderr "flow: no $drc"
}
set missing 0
foreach name {flow.setup_slack_ps flow.hold_slack_ps flow.cells flow.cell_area_um2 flow.core_area_um2
              flow.drc_violations} {
    if {![dict exists $figs $name]} { puts stderr "flow: no figure $name"; set missing 1; continue }
    puts "$name = [dict get $figs $name]"
}
puts "flow.cpu_s = [format %.1f $cpu_s]"
exit $missing
