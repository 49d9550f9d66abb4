set corner $::env(CORNERS)
set out [open $::env(BADSINC_FIGURES) w]
proc fail {msg} {
    puts stderr "figures: $msg"
    exit 1
}
if {[llength $corner] != 1} { fail "one corner a session, not '$corner'" }
if {![file exists $::env(RESULTS_DIR)/6_final.spef]} { fail "no extracted parasitics (6_final.spef)" }

# The 5 % derate of the flow's repair must be in the SDC the database was timed with; it is set here again
# so that the figures carry it whatever the written SDC does.
set f [open $::env(RESULTS_DIR)/6_final.sdc]; set sdc [read $f]; close $f
if {![regexp {set_timing_derate[^\n]*-early[^\n]*0\.95} $sdc] || ![regexp {set_timing_derate[^\n]*-late[^\n]*1\.05} $sdc]} {
    fail "6_final.sdc carries no 5 % derate"
}
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

proc slack {minmax} {
    set s [sta::worst_slack $minmax]
    if {![string is double -strict $s] || abs($s) > 1e6} { fail "no constrained path for $minmax ($s)" }
    return $s
}
set setup [slack -max]
set hold [slack -min]
if {$corner eq "slow"} {
    puts $out "setup_slack_ps = [format %.1f $setup]"
    puts $out "hold_slack_slow_ps = [format %.1f $hold]"
} elseif {$corner eq "fast"} {
    puts $out "hold_slack_ps = [format %.1f $hold]"
    puts $out "setup_slack_fast_ps = [format %.1f $setup]"
    set n 0
    set a 0.0
    foreach inst [[ord::get_db_block] getInsts] {
        set m [$inst getMaster]
        if {[$m isFiller] || [string match "TAPCELL*" [$m getName]]} { continue }
        incr n
        set a [expr {$a + [ord::dbu_to_microns [$m getWidth]] * [ord::dbu_to_microns [$m getHeight]]}]
    }
    puts $out "cells = $n"
    puts $out "cell_area_um2 = [format %.2f $a]"
    set core [[ord::get_db_block] getCoreArea]
    puts $out "core_area_um2 = [format %.2f [expr {[ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]]}]]"
} else {
    fail "unknown corner $corner"
}

# The derate is in effect: without it the same database's worst slacks are better.
unset_timing_derate
set setup0 [slack -max]
set hold0 [slack -min]
puts stderr "figures: $corner corner, worst setup slack [format %.1f $setup] ps with the derate,\
             [format %.1f $setup0] ps without; hold [format %.1f $hold] / [format %.1f $hold0] ps"
if {!($setup0 > $setup) || $hold0 < $hold} { fail "the derate is not in effect at $corner" }
close $out
exit
