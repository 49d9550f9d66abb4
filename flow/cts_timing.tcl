# The slack after the clock tree at one library corner, in a session on 4_cts.odb of its own
# (`make open_4_cts.odb CORNERS=C GUI_TIMING=1` fed this file, as flow/figures.tcl times 6_final.odb): the
# flow's repair sees only the corners in its CORNERS, this session only the corner it loads.
proc fail {msg} {
    puts stderr "cts_timing: $msg"
    exit 1
}

proc slack {minmax} {
    set s [sta::worst_slack $minmax]
    if {![string is double -strict $s] || abs($s) > 1e6} { fail "no constrained path for $minmax ($s)" }
    return $s
}

proc main {} {
    set corner $::env(CORNERS)
    if {[llength $corner] != 1 || $corner ni {slow fast}} { fail "one corner a session, slow or fast, not '$corner'" }
    set libs [llength $::env([string toupper $corner]_LIB_FILES)]
    if {$libs == 0} { fail "no Liberty for the $corner corner" }
    set sdc $::env(RESULTS_DIR)/4_cts.sdc
    if {![file exists $sdc]} { fail "no $sdc" }
    # the clock tree's step writes 4_1_cts.odb, then 4_cts.sdc; the flow copies the first to 4_cts.odb
    set db1 $::env(RESULTS_DIR)/4_1_cts.odb
    if {![file exists $db1]} { fail "no $db1" }
    if {[file mtime $sdc] < [file mtime $db1] || [file mtime $sdc] > [file mtime $::env(RESULTS_DIR)/4_cts.odb]} {
        fail "4_cts.sdc is not from the clock tree step that wrote 4_cts.odb"
    }

    # the stage as the flow has it after the tree: every clock propagated through its tree (open.tcl sets it
    # from stage 4 on), the wires estimated from the placement
    set clocks 0
    foreach clk [all_clocks] {
        if {[$clk is_virtual]} { continue }
        if {![$clk is_propagated]} { fail "clock [get_name $clk] is not propagated" }
        incr clocks
    }
    if {$clocks < 7} { fail "$clocks clocks with sources, fewer than the SDC's seven" }
    estimate_parasitics -placement

    # the 5 % derate of the flow's repair, in the SDC the stage wrote and set here again (as the figures do)
    set f [open $sdc]; set text [read $f]; close $f
    if {![regexp {set_timing_derate[^\n]*-early[^\n]*0\.95} $text] || ![regexp {set_timing_derate[^\n]*-late[^\n]*1\.05} $text]} {
        fail "4_cts.sdc carries no 5 % derate"
    }
    set_timing_derate -early -cell_delay -net_delay 0.95
    set_timing_derate -late  -cell_delay -net_delay 1.05

    set setup [slack -max]
    set hold [slack -min]
    puts "cts_timing: $corner corner after the clock tree, the worst hold path:"
    report_checks -path_delay min -group_path_count 1 -format end
    unset_timing_derate
    set setup0 [slack -max]
    set hold0 [slack -min]
    if {!($setup0 > $setup) || $hold0 < $hold} { fail "the derate is not in effect at $corner" }
    puts stderr "cts_timing: $corner corner after the clock tree, $clocks clocks propagated, worst setup slack\
                 [format %.1f $setup] ps with the derate, [format %.1f $setup0] without; hold [format %.1f $hold] /\
                 [format %.1f $hold0] ps"

    # written last, so that a session stopped by any error above leaves no figures
    set out [open $::env(BADSINC_FIGURES) w]
    puts $out "cts_setup_slack_${corner}_ps = [format %.1f $setup]"
    puts $out "cts_hold_slack_${corner}_ps = [format %.1f $hold]"
    close $out
}

if {[catch main err]} { fail $err }
exit
