# rx_logic: clocks and crossings of the logic (architecture, section 5; rtl README, "What the flow must time").
# Units are those of the ASAP7 libraries: ps and fF.
current_design rx_logic

# One UI at 16 Gb/s; the slices run at a quarter of the rate.
set ui     62.5
set t_ckr  250.0                        ;# CKR0..3 and CKW, 4 GHz
set t_pclk 3333.0                       ;# PCLK: 300 MHz, the configuration crossing's ceiling (the bench runs 100 MHz)

# ---------------- clocks ----------------
# PH0's rise is time 0. The phases are the lane's at tt and trim 32, the trims' reset value (note "logic: the
# clock phases of the lane": `python3 bench/lane.py --clock-path` and CKW's two inverters): CKRk rises
# (k+1) UI + 143.6 ps after PH0 and is high 105.5 ps; its fall is the edge the logic uses. CKW is PH0
# through two inverters, untrimmed: it rises 27.9 ps after PH0 and falls 123 ps later.
set ckr_rise  143.6                     ;# PH(k+1) to CKRk's rise at trim 32, tt (ps)
set ckr_high  105.5                     ;# CKRk's high time, tt (ps)
set ckw_rise  27.9
set ckw_high  123.0
create_clock -name ckw -period $t_ckr -waveform [list $ckw_rise [expr {$ckw_rise + $ckw_high}]] [get_ports ckw]
for {set k 0} {$k < 4} {incr k} {
    set r [expr {fmod(($k + 1) * $ui + $ckr_rise, $t_ckr)}]
    create_clock -name ckr$k -period $t_ckr -waveform [list $r [expr {$r + $ckr_high}]] [get_ports "ckr\[$k\]"]
}
create_clock -name pclk -period $t_pclk [get_ports pclk]

# clk_w = CKW / 8, from the divider flop wdiv[2]. The tree builder fails on a generated clock on a divider's
# own output, so the clock goes on the gate after the register: the driver of the net that leaves as the
# port clk_w (after synthesis, the inverter behind the flop's QN).
set clkw_src {}
foreach p [get_pins -quiet -of_objects [get_nets -quiet clk_w] -filter "direction == output"] {
    lappend clkw_src $p
}
if {[llength $clkw_src] == 0} {
    # before mapping (RTL netlist) the register's output itself is the only place
    set clkw_src [get_pins -quiet -hierarchical -filter "direction == output" wdiv*2*/Q*]
}
if {[llength $clkw_src] == 0} {
    error "rx_logic.sdc: no driver found for clk_w"
}
create_generated_clock -name clk_w -source [get_ports ckw] -divide_by 8 $clkw_src

# Uncertainty between the domains. The trim moves each CKRk against clk_w over its span (57.8 ps at ss);
# the corners move CKRk against CKW by +22.5 / -13.2 ps (ss / ff against tt, the same note). No path runs
# from one CKR domain into another or into CKW; the only paths from CKW into a CKR domain are the reset
# release's four hops (rel_w, rel_wf -> u_desK/rel), taken at the trims' reset value (32), so the trim span
# does not bear on them, the corners do. An inter-clock uncertainty replaces a clock's own, so each carries
# the 10 ps of the clocks' own as well.
set trim_span   58.0
set corner_late 22.5                    ;# CKRk later against CKW (ss)
set corner_early 13.2                   ;# CKRk earlier against CKW (ff)
set own 10.0                            ;# the clocks' own uncertainty (below)
set ckrs {ckr0 ckr1 ckr2 ckr3}
foreach a $ckrs {
    set_clock_uncertainty -setup [expr {$trim_span + $corner_late + $own}] -from [get_clocks $a] -to [get_clocks clk_w]
    set_clock_uncertainty -hold  [expr {$trim_span + $corner_early + $own}] -from [get_clocks $a] -to [get_clocks clk_w]
    # the release from CKW into CKRk: CKR earlier (ff) shortens the hop, later (ss) lengthens it
    set_clock_uncertainty -setup [expr {$corner_early + $own}] -from [get_clocks ckw] -to [get_clocks $a]
    set_clock_uncertainty -hold  [expr {$corner_late + $own}] -from [get_clocks ckw] -to [get_clocks $a]
}
set_clock_uncertainty 10 [get_clocks [concat $ckrs ckw clk_w]]
set_clock_uncertainty 50 [get_clocks pclk]

# On-chip variation: 5 % on every cell and net delay, early paths faster and late ones slower, in the
# flow's repair and in its figures alike (the flow writes it into each stage's SDC).
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

# The flow itself propagates the clocks once the tree is built (its stages from the clock tree on).

# ---------------- ports ----------------
# D[6:0] of slice k comes from its comparators, which decide as CKRk rises; the logic captures on the fall.
# The latest change of a decision after CKRk's rise is CKR's high time less the lane's retime margin (the
# least time from a decision's change to its CKR fall, bench lane's retime_margin_ps, run CI-b3cf160), with
# the high times of note "logic: the clock phases of the lane" (trim 32):
#   tt 105.5 - 60.0 = 45.5 ps; ss 98.3 - 41.7 = 56.6 ps; ff 109.9 - 72.2 = 37.7 ps;
#   ss with every wire load doubled 98.3 - 24.8 = 73.5 ps (CKR's high time there taken as ss's: the note
#   measures it with single wire loads only).
# The -max is the latest of these, 73.5 ps, rounded up to 75. The -min, 20 ps, is not measured on the lane:
# it is the constraint's own assumption, earlier than the logic bench's stimulus (D changes 40 ps after the
# rise there).
set d_late  75.0                        ;# latest D change after CKRk's rise, the lane's corners (ps)
set d_early 20.0                        ;# earliest D change after CKRk's rise, assumed (ps)
for {set k 0} {$k < 4} {incr k} {
    set dk {}
    for {set j 0} {$j < 7} {incr j} { lappend dk [get_ports "d\[[expr {7 * $k + $j}]\]"] }
    set_input_delay -max $d_late -clock ckr$k $dk
    set_input_delay -min $d_early -clock ckr$k $dk
}
# APB3 on PCLK: 20 % of the period each side.
set apb_in  [get_ports {psel penable pwrite paddr* pwdata*}]
set apb_out [get_ports {prdata* pready pslverr eq* g* ls*}]
set_input_delay  [expr {0.2 * $t_pclk}] -clock pclk $apb_in
set_output_delay [expr {0.2 * $t_pclk}] -clock pclk $apb_out
# Word-clock outputs: the word, the decisions, status and the trims.
set w_out [get_ports {word* bits* errs* locked ready data_ok cal trim* ios* os*}]
set_output_delay 400 -clock clk_w $w_out
set_load 4 [all_outputs]

# ---------------- resets ----------------
# rst_n and PRESETn are asynchronous: rst_n clears rising-edge flops only; its release is synchronised on
# CKW's rise (rst_ckw) and passed from CKW's rise and fall into each CKR domain (timed hops); PRESETn's and
# the clk_w reset's releases are synchronous inside the logic.
set_false_path -from [get_ports {rst_n presetn}]

# ---------------- the holding registers -> clk_w: a multicycle read ----------------
# Loaded once every eight CKRk falls, read by clk_w once a word. The logic bench holds the read >= 1001.5 ps
# after the last load and >= 755.5 ps before the next one (the lane's clocks at tt, ideal, trims 0 to 63;
# case s2_order). The STA cannot tell which CKRk fall loads, so the read is timed against that window,
# rounded inwards to whole CKR periods: setup from a launch 3 periods before the CKRk fall nearest before
# clk_w's rise (778.8-966.3 ps before it over the four slices), hold against a launch 4 periods after that
# fall (533.7-721.2 ps after clk_w's rise). The clock trees' latencies come on top, as they will.
set hold_regs [get_cells -quiet -hierarchical {u_des*hold_raw*}]
# codes0 drives the port word, and synthesis names its flops word[*]
set read_regs [get_cells -quiet -hierarchical {codes0* word* raw0*}]
if {[llength $hold_regs] < 4 * 56 || [llength $read_regs] < 96 + 224} {
    error "rx_logic.sdc: holding or reading registers not found"
}
set_multicycle_path -setup 4 -start -from $hold_regs -to $read_regs
set_multicycle_path -hold  5 -start -from $hold_regs -to $read_regs

# ---------------- asynchronous crossings ----------------
# PCLK is asynchronous to every data-path clock. Each crossing is a two-flop synchroniser (false path into
# its first flop) or a bus held stable by a toggle handshake (false path).
proc cells_of {patterns} {
    set c [get_cells -quiet -hierarchical $patterns]
    if {[llength $c] == 0} { error "rx_logic.sdc: no cells match $patterns" }
    return $c
}
# PCLK -> clk_w: first flops of the synchronisers
set_false_path -from [get_clocks pclk] -to [cells_of {u_seq*start_s*0* u_seq*quiet_s*0* u_seq*to_s*0*
                                                       u_seq*settle_s1* sel_*_s1* rxpol_s1* u_regs*req_s*0*}]
# clk_w -> PCLK: first flops of the synchronisers
set_false_path -from [get_clocks clk_w] -to [cells_of {u_seq*st_s1* u_regs*ack_s*0*}]
# buses held by their handshakes
set_false_path -from [cells_of {u_regs*shadow*}] -to [get_clocks pclk]      ;# shadow -> u_regs/st_p
set_false_path -from [cells_of {u_seq*to_cause*}] -to [get_clocks clk_w]    ;# to_cause -> u_seq/cause
