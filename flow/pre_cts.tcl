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
