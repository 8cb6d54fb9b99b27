# Phase window cells

# Keep the delay cells of both paths and their outputs as synthesised. Their
# delay is the phase window, so a resized, buffered or removed cell would
# change it.
set counts {}
foreach name {up_delay dn_delay} {
    set found [get_cells -hierarchical *phase_check*$name*]
    if {[llength $found] == 0} {
        error "preserve.tcl: no phase window cell matches *phase_check*$name*"
    }
    foreach cell $found {
        set master [get_property $cell ref_name]
        if {![string match sg13g2_dly* $master]} {
            error "preserve.tcl: phase window cell [get_full_name $cell] is a $master, not a kit delay cell"
        }
        set_dont_touch $cell
        set_dont_touch [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]]
        puts "Phase window cell [get_full_name $cell] ($master) is dont_touch"
    }
    lappend counts [llength $found]
}
if {[lindex $counts 0] != [lindex $counts 1]} {
    error "preserve.tcl: the up and dn windows have [join $counts { and }] cells"
}
