# Derated timing at one corner

set results $::env(TXPLL_RESULTS)

# Load one corner's Liberty and the final layout
read_liberty $::env(TXPLL_LIBERTY)
read_db $results/6_final.odb

# Read the SDC with the tree built, then the parasitics
# The SPEF is read after the SDC because a load set before it is timed
# wrongly until the parasitics are read again.
set ::clock_tree_built 1
source $::env(TXPLL_SDC)
read_spef $results/6_final.spef

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths and the electrical limits
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

proc clock_name {clock} {
    if {$clock eq "" || $clock eq "NULL"} { return "no clock" }
    return [get_name $clock]
}

# Print the worst slack of each side and its path
# Setup includes recovery and the crossing's maximum delay, hold includes
# removal.
foreach {side name} {max setup min hold} {
    set worst ""
    foreach path [find_timing_paths -path_delay $side -group_path_count 1 -sort_by_slack] {
        if {$worst eq "" || [get_property $path slack] < [get_property $worst slack]} { set worst $path }
    }
    if {$worst eq ""} { error "no $name path at this corner" }
    set start [get_full_name [get_property $worst startpoint]]
    set end [get_full_name [get_property $worst endpoint]]
    set launch [clock_name [get_property $worst startpoint_clock]]
    set capture [clock_name [get_property $worst endpoint_clock]]
    puts [format "txpll %s_slack_ns %.4f" $name [get_property $worst slack]]
    puts "txpll ${name}_path $start ($launch) to $end ($capture)"
}
