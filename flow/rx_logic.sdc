# rx_logic: clocks and crossings of the logic (architecture, section 5; rtl README, "What the flow must time").
# Units are those of the ASAP7 libraries: ps and fF.
current_design rx_logic

# One UI at 16 Gb/s; the slices run at a quarter of the rate.
set ui     62.5
set t_ckr  250.0                        ;# CKR0..3 and CKW, 4 GHz
set t_pclk 3333.0                       ;# PCLK: 300 MHz, the configuration crossing's ceiling (the bench runs 100 MHz)
set trim_span 57.0                      ;# TRIMk moves CKRk over about 57 ps

# ---------------- clocks ----------------
# PH0 is the reference (time 0). CKW is PH0 buffered and untrimmed. CKRk rises (k+1) UI + about 50 ps after
# PH0, at TRIMk's code 0; its falling edge half a period later is the one the logic uses.
create_clock -name ckw -period $t_ckr -waveform [list 0 [expr {$t_ckr / 2}]] [get_ports ckw]
for {set k 0} {$k < 4} {incr k} {
    set r [expr {fmod(($k + 1) * $ui + 50.0, $t_ckr)}]
    create_clock -name ckr$k -period $t_ckr -waveform [list $r [expr {$r + $t_ckr / 2}]] [get_ports "ckr\[$k\]"]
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

# The trim moves each CKRk against the others and against CKW: an uncertainty between the domains.
set ckrs {ckr0 ckr1 ckr2 ckr3}
foreach a $ckrs {
    foreach b [concat $ckrs ckw clk_w] {
        if {$a ne $b} {
            set_clock_uncertainty -setup $trim_span -from [get_clocks $a] -to [get_clocks $b]
            set_clock_uncertainty -hold  $trim_span -from [get_clocks $a] -to [get_clocks $b]
        }
    }
}
set_clock_uncertainty 10 [get_clocks [concat $ckrs ckw clk_w]]
set_clock_uncertainty 50 [get_clocks pclk]

# Once the tree is built (post-CTS, from POST_CTS_TCL), the clocks are propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------- ports ----------------
# D[6:0] of slice k comes from its comparators, which decide on CKRk's rise; the logic captures on the fall.
for {set k 0} {$k < 4} {incr k} {
    set dk {}
    for {set j 0} {$j < 7} {incr j} { lappend dk [get_ports "d\[[expr {7 * $k + $j}]\]"] }
    set_input_delay 60 -clock ckr$k $dk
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
# rst_n and PRESETn are asynchronous: rst_n's release is taken on CKR0's fall (rel_pre) and passed down the
# chain; PRESETn's and the clk_w reset's releases are synchronous inside the logic.
set_false_path -from [get_ports {rst_n presetn}]

# ---------------- the holding registers -> clk_w: a multicycle read ----------------
# Loaded once every eight CKRk falls, read by clk_w once a word. The bench holds the read >= 1072 ps after
# the last load and >= 684 ps before the next one (ideal clocks). The STA cannot tell which CKRk fall loads,
# so the read is timed against that window, rounded inwards to whole CKR periods: setup from a launch at
# least 750 ps (3 periods plus the phase to the nearest earlier fall, 762.5-950 ps) before clk_w's rise,
# hold against a launch 300-487.5 ps after it. The clock trees' latencies come on top, as they will.
set hold_regs [get_cells -quiet -hierarchical {u_des*hold_code* u_des*hold_raw*}]
set read_regs [get_cells -quiet -hierarchical {codes0* raw0* word*}]
if {[llength $hold_regs] == 0 || [llength $read_regs] == 0} {
    error "rx_logic.sdc: holding or reading registers not found"
}
set_multicycle_path -setup 4 -start -from $hold_regs -to $read_regs
set_multicycle_path -hold  4 -start -from $hold_regs -to $read_regs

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
                                                       u_seq*settle_s1* sel_*_s1* u_regs*req_s*0*}]
# clk_w -> PCLK: first flops of the synchronisers
set_false_path -from [get_clocks clk_w] -to [cells_of {u_seq*st_s1* u_regs*ack_s*0*}]
# buses held by their handshakes
set_false_path -from [cells_of {u_regs*shadow*}] -to [get_clocks pclk]      ;# shadow -> u_regs/st_p
set_false_path -from [cells_of {u_seq*to_cause*}] -to [get_clocks clk_w]    ;# to_cause -> u_seq/cause
