# Before the clock tree. The flow's repair_clock_inverters clones the inverter behind wdiv[2] that carries
# the generated clock clk_w, and the tree builder then crashes (signal 11) on the clock left on a pin that
# is gone (note "Flow: the clock tree builder and clk_w"). Keep the clock inverters as synthesised.
proc repair_clock_inverters {args} {
    puts "badsinc: repair_clock_inverters skipped (clk_w is defined on the inverter behind wdiv\[2\])"
}

# The placement buffered the output port clk_w; the tree builder then takes the buffer on clk_w's net for a
# tree and builds none for clk_w's sinks (CTS-0105). Remove that port buffer: the port becomes a sink of the
# clk_w tree.
set clkw_port_net [get_nets clk_w]          ;# the net of the port clk_w
foreach drv [get_pins -quiet -of_objects $clkw_port_net -filter "direction == output"] {
    set inst [get_cells -of_objects $drv]
    if {[string match "BUF*" [get_property [get_property $inst liberty_cell] name]]} {
        puts "badsinc: port buffer [get_full_name $inst] on clk_w removed"
        remove_buffers $inst
    }
}

# clk_w's root: synthesis left the inverter behind wdiv[2], the generated clock's pin, at x1, and it drove
# the root of clk_w's tree: 152 ps at the slow corner, which put clk_w's sinks ~550 ps after the CKW port and
# cost ~940 hold buffers on the holding registers' read (note "Flow: clk_w's root inverter"). Size it up; the
# instance and its pins stay, and so does the clock on them.
foreach drv [get_pins -quiet -of_objects [get_nets clk_w] -filter "direction == output"] {
    set inst [get_cells -of_objects $drv]
    set master [get_property [get_property $inst liberty_cell] name]
    if {[string match "INVx*" $master]} {
        puts "badsinc: clk_w's root [get_full_name $inst] $master -> INVx4_ASAP7_75t_R"
        replace_cell $inst INVx4_ASAP7_75t_R
    }
}
