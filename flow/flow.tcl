#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)/flow]      ;# a sign-off run keeps its flow in its own folder
} elseif {[info exists ::env(BADSINC_FLOW_DIR)]} {
    set work [file normalize $::env(BADSINC_FLOW_DIR)]
} else {
    set work $root/build/flow
}
# The sign-off starts its benches without corners after those with corners, so the flow runs last, on a
# machine the others have left: every core (in run CI-a87bc4b, at four threads, it started 35 minutes in,
# after every bench with corners had started, and ran alone from about 50 minutes in).
# `nproc` alone follows OMP_NUM_THREADS, which the sign-off sets to 1 for its runs (run CI-d61581e's flow ran
# on one thread and was stopped): the count ignores it.
set cores [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES)
                 : [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]}]
set target [expr {$argc > 0 ? [lindex $argv 0] : "finish"}]
set stage [expr {$argc > 1 ? [lindex $argv 1] : "6_final"}]
set ::env(TMPDIR) /tmp                      ;# Yosys's abc hangs under a long TMPDIR
file mkdir $work
set log $work/flow.log
set rdir $work/results/asap7/rx_logic/base
set repdir $work/reports/asap7/rx_logic/base

set make [list make -C $flow_home DESIGN_CONFIG=$root/flow/config.mk BADSINC=$root WORK_HOME=$work \
              NUM_CORES=$cores]
# The platform's plain flops with a true output come only at x4 (DFFHQx4, DFFLQx4), so synthesis mapped
# every plain flop onto them: 104-131 ps from clock to output at the slow corner against 69-90 ps for the
# x1 flops with an inverted output, which the release's hops from CKW and CKW's half period cannot spare
# (note "Flow: the release from CKW into each CKR domain"). They join the platform's don't-use list; the
# platform sets that list after the design's configuration, so it goes on make's command line.
if {[catch {exec {*}$make -s print-DONT_USE_CELLS 2>@1} out] ||
    ![regexp -line {^DONT_USE_CELLS: (.+)$} $out -> dont_use]} {
    puts stderr "flow: the platform's DONT_USE_CELLS not read: $out"
    exit 1
}
lappend make "DONT_USE_CELLS=[string trim $dont_use] DFFHQx4_ASAP7_75t_R DFFLQx4_ASAP7_75t_R"
set cpu_s 0.0

proc fail {msg} {
    global log
    puts stderr "flow: $msg (log: $log)"
    exit 1
}

# Run a command under GNU time, its output appended to the log (the flow's own lines stay off stdout,
# where the sign-off reads figures); add its CPU seconds (user + system, children included) to cpu_s.
proc timed {args} {
    global work cpu_s log
    set tf $work/time.txt
    file delete $tf
    set rc [catch {exec /usr/bin/time -f "%U %S" -o $tf {*}$args >>& $log} out]
    if {![file exists $tf]} { fail "no CPU time for: $args" }
    set f [open $tf]; set t [lindex [split [string trim [read $f]] \n] end]; close $f
    if {[llength $t] != 2} { fail "unread CPU time '$t' for: $args" }
    set cpu_s [expr {$cpu_s + [lindex $t 0] + [lindex $t 1]}]
    return $rc
}

if {$target eq "plot"} {
    # the routed block as a PNG, from the final GDS of the run in $work
    set gds $rdir/6_final.gds
    if {![file exists $gds]} { fail "no $gds: run the flow first" }
    set png $root/doc/plots/logic_layout.png
    if {[timed klayout -zz -rd gds=$gds -rd lyp=$flow_home/platforms/asap7/KLayout/asap7.lyp -rd png=$png \
             -r $root/flow/layout_png.py]} { fail "klayout failed" }
    if {![file exists $png]} { fail "no $png written" }
    puts "wrote $png ([file size $png] bytes)"
    exit 0
}

# The slack after the clock tree at one library corner, in a session of its own on 4_cts.odb
# (flow/cts_timing.tcl): a dict of cts_setup_slack_C_ps and cts_hold_slack_C_ps.
proc cts_slack {corner} {
    global work make root
    set out $work/cts_$corner.txt
    file delete $out
    set ::env(BADSINC_FIGURES) $out
    set rc [timed {*}$make CORNERS=$corner open_4_cts.odb GUI_TIMING=1 < $root/flow/cts_timing.tcl]
    if {$rc || ![file exists $out]} { fail "the timing after the clock tree at the $corner corner failed" }
    set f [open $out]; set text [read $f]; close $f
    set figs {}
    foreach line [split $text \n] {
        if {$line eq ""} { continue }
        if {![regexp {^(cts_[a-z]+_slack_[a-z]+_ps) = (-?[0-9]+\.[0-9])$} $line -> name value]} {
            fail "unparsed line from the timing after the clock tree at $corner: '$line'"
        }
        dict set figs $name $value
    }
    foreach name [list cts_setup_slack_${corner}_ps cts_hold_slack_${corner}_ps] {
        if {![dict exists $figs $name]} { fail "no figure $name after the clock tree" }
    }
    return $figs
}

set t0 [clock milliseconds]
if {$target in {finish after_cts}} {
    # Synthesis, floorplan and placement at two threads whatever the core count: the placer's threads cost
    # CPU without saving wall time (206 + 574 CPU-s at eight threads against 36 + 169 at two, the same
    # databases to the bit; note "Flow: where the CPU goes"). The clock tree and the routers take every core.
    if {$cores > 2} {
        set i [lsearch $make NUM_CORES=*]
        if {[timed {*}[lreplace $make $i $i NUM_CORES=2] place]} { fail "make place failed" }
    }
    if {[timed {*}$make cts]} { fail "make cts failed" }
    # The stop after the clock tree (architecture, section 7; design review Q1): the hold at the fast
    # library corner, timed in a session of its own. A run whose repair never saw the fast corner (the planted
    # fault flow_fast_corner_dropped) ends here, after about 300 CPU-s, not after a whole flow. Setup never
    # stops the flow: it moved by -0.3 to +8.4 ps from the tree to the routed layout, and global routing's
    # repair closed one run's -0.89 ps. The stop prints its hold as the row's figure, named as the hold after
    # the clock tree, and exits 0: a failing figure, not a failed run.
    set c0 $cpu_s
    set after [cts_slack fast]
    if {$target eq "after_cts"} {
        # both corners, each in its own session, for the record of a good run's margin (flow/README.md)
        set after [dict merge [cts_slack slow] $after]
    }
    set cts_check_cpu [expr {$cpu_s - $c0}]
    set hold [dict get $after cts_hold_slack_fast_ps]
    if {$target eq "after_cts" || $hold < 0} {
        if {$target eq "finish"} {
            puts stderr "flow: stopped after the clock tree: the worst hold slack at the fast corner is $hold ps\
                         (below 0), printed as hold_slack_ps; the layout was not routed (log: $log)"
            puts "hold_slack_ps = $hold"
            puts "stopped_after_cts = 1"
        }
        dict for {name value} $after { puts "$name = $value" }
        puts "cts_check_cpu_s = [format %.1f $cts_check_cpu]"
        puts "cpu_s = [format %.1f $cpu_s]"
        puts "wall_s = [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]"
        exit 0
    }
    puts stderr "flow: after the clock tree the worst hold slack at the fast corner is $hold ps; on to the routed layout"
}
if {$target ne "figures"} {
    if {[timed {*}$make $target]} { fail "make $target failed" }
    if {$target ne "finish"} {
        puts "cpu_s = [format %.1f $cpu_s]"
        puts "wall_s = [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]"
        exit 0
    }
}

# The figures, from the final database with its extracted parasitics and written SDC, each corner alone
# in its session (a divided clock's latency mixes corners when both are loaded): flow/figures.tcl.
set figs {}
foreach corner {slow fast} {
    set out $work/figures_$corner.txt
    file delete $out
    set ::env(BADSINC_FIGURES) $out
    set rc [timed {*}$make CORNERS=$corner open_$stage.odb GUI_TIMING=1 < $root/flow/figures.tcl]
    if {$rc || ![file exists $out]} { fail "the figures at the $corner corner failed" }
    set f [open $out]
    foreach line [split [read $f] \n] {
        if {$line eq ""} { continue }
        if {![regexp {^([a-z0-9_]+) = (-?[0-9]+(\.[0-9]+)?)$} $line -> name value]} {
            fail "unparsed line from the figures at $corner: '$line'"
        }
        dict set figs $name $value
    }
    close $f
}

# DRC: the violations the detailed router left, one "violation type:" line each in its final report (an
# empty report when there are none). The report must come from this run's routing: written after the
# global route and before the routed database.
set drc $repdir/5_route_drc.rpt
if {$stage ne "6_final"} { fail "no DRC figure at stage $stage (the router's report comes with 6_final)" }
if {![file exists $drc]} { fail "no detailed-route report $drc" }
foreach f [list $rdir/5_1_grt.odb $rdir/5_2_route.odb] {
    if {![file exists $f]} { fail "no $f" }
}
if {[file mtime $drc] < [file mtime $rdir/5_1_grt.odb] || [file mtime $drc] > [file mtime $rdir/5_2_route.odb]} {
    fail "$drc is not from this run's detailed routing"
}
set f [open $drc]; set n 0
while {[gets $f line] >= 0} {
    if {[regexp {^\s*violation type:} $line]} { incr n }
}
close $f
# the router's own count in its log must agree
set drt_log $work/logs/asap7/rx_logic/base/5_2_route.log
if {![file exists $drt_log]} { fail "no $drt_log" }
set f [open $drt_log]; set last ""
while {[gets $f line] >= 0} {
    regexp {Number of violations = ([0-9]+)} $line -> last
}
close $f
if {$last eq ""} { fail "no 'Number of violations' in $drt_log" }
if {$last != $n} { fail "the router's log ends with $last violations, its report lists $n" }
dict set figs drc_violations $n

# The routed netlist proven equivalent to the synthesised one, standing in for LVS (flow/equiv.tcl; note
# "Flow: the netlists' equivalence in place of LVS"): the points that differ, 0 when proven equal.
set eqdir $work/equiv
file delete -force $eqdir
if {[timed yosys -q -l $work/equiv.log -c $root/flow/equiv.tcl -- $rdir/1_2_yosys.v $rdir/6_final.v rx_logic \
         $eqdir] || ![file exists $eqdir/equiv.txt]} {
    fail "the equivalence check failed (its yosys log: $work/equiv.log)"
}
set f [open $eqdir/equiv.txt]
foreach line [split [read $f] \n] {
    if {$line eq ""} { continue }
    if {![regexp {^(equiv_[a-z]+) = ([0-9]+)$} $line -> name value]} {
        fail "unparsed line from the equivalence check: '$line'"
    }
    dict set figs $name $value
}
close $f

set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
foreach name {setup_slack_ps hold_slack_slow_ps hold_slack_ps setup_slack_fast_ps drc_violations cells
              cell_area_um2 core_area_um2 equiv_differences equiv_points} {
    if {![dict exists $figs $name]} { fail "no figure $name" }
    puts "$name = [dict get $figs $name]"
}
if {$target eq "finish"} {
    puts "stopped_after_cts = 0"
    dict for {name value} $after { puts "$name = $value" }
    puts "cts_check_cpu_s = [format %.1f $cts_check_cpu]"
}
puts "cpu_s = [format %.1f $cpu_s]"
puts "wall_s = [format %.1f $wall]"
exit 0
