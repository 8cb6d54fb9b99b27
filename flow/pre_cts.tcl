# Control clock port

# Take out the port buffer on ctrl_clk before the tree is built. The buffer
# sits on the divided clock's net, and the tree builder skips a clock net
# that already holds a buffer, which leaves the whole control domain on one
# unbuffered net.
set driver [get_pins -of_objects [get_nets ctrl_clk] -filter "direction == output"]
if {[llength $driver] != 1} {
    error "pre_cts.tcl: expected one driver of ctrl_clk, found [llength $driver]"
}
set cell [get_cells -of_objects $driver]
if {[string match sg13g2_buf* [get_property $cell ref_name]]} {
    puts "Removing port buffer [get_full_name $cell] on ctrl_clk"
    remove_buffers $cell
}
