# txpll control logic constraints

source /opt/signoff/sdc.tcl

# Find registers by structure
# Every exception below reaches its registers through these procedures, so a
# renamed or restructured register stops the run instead of leaving a path
# unconstrained.
proc only_one {what cells} {
    if {[llength $cells] != 1} {
        error "constraint.sdc: expected one $what, found [llength $cells]"
    }
    return $cells
}

proc ports {patterns} {
    set found {}
    foreach pattern $patterns {
        set matched [get_ports -quiet $pattern]
        if {![llength $matched]} { error "constraint.sdc: no port matches $pattern" }
        lappend found {*}$matched
    }
    return $found
}

proc registers_in {cells} {
    set registers {}
    foreach register [all_registers -cells] { dict set registers [get_full_name $register] 1 }
    set found {}
    foreach cell $cells {
        if {[dict exists $registers [get_full_name $cell]]} { lappend found $cell }
    }
    return $found
}

proc registers_driving {port} {
    return [registers_in [get_fanin -to [ports $port] -flat -only_cells]]
}

proc registers_fed_by {port} {
    return [registers_in [get_fanout -from [ports $port] -flat -only_cells]]
}

proc register_output {cell} {
    return [only_one "output pin on [get_full_name $cell]" \
        [get_pins -of_objects $cell -filter "direction == output"]]
}

# Clocks
# The divided clocks sit on their divider registers' outputs, as the netlist
# has no gate behind them. FB is given 4 ns, above its 234.4 MHz top, because
# the band search passes through bands faster than the locked oscillator.
create_clock -name refck -period 4.267 [ports refck]
set ctrl_divider [only_one "register driving ctrl_clk" [registers_driving ctrl_clk]]
create_generated_clock -name ctrl_clk -source [ports refck] -divide_by 2 \
    [register_output $ctrl_divider]

create_clock -name fbck -period 4.0 [ports fbck]
set fb_divider [only_one "register clocked by fbck" [all_registers -clock fbck -cells]]
create_generated_clock -name fb_half -source [ports fbck] -divide_by 2 \
    [register_output $fb_divider]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Port drive and load
set inputs [ports {bus_write bus_addr[*] bus_wdata[*]}]
set outputs [ports {bus_rdata[*] en band[*] icp[*] force lock}]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# Register bus
# The host runs on ctrl_clk, so the bus counts from the control clock's mean
# arrival at the registers. The host and its wiring get 3 ns of each 8.5 ns
# cycle in each direction. The static controls to the analog blocks share the
# output budget.
set outside [at_mean_arrival ctrl_clk]
set_input_delay {*}$outside -max 3.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 3.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# Asynchronous inputs
# The reset asserts asynchronously and is released through two REFCK stages.
# The monitor flags pass a two-stage synchroniser.
set_false_path -from [ports {rst_n vctrl_high vctrl_low}]

# Phase window
# Leave up and dn untimed on their way through the delay cells to the catching
# flop. They are asynchronous pulses whose width is compared with the cell
# delay, and no clock edge bears on them.
only_one "catching flop behind up" [registers_fed_by up]
only_one "catching flop behind dn" [registers_fed_by dn]
set_false_path -from [ports {up dn}]

# Feedback count crossing
# The Gray count reaches the control clock through a two-stage synchroniser.
# Bound its bits' skew to half an FB/2 cycle, and drop the hold check.
set_max_delay -ignore_clock_latency 4.0 -from [get_clocks fb_half] -to [get_clocks ctrl_clk]
set_false_path -hold -from [get_clocks fb_half] -to [get_clocks ctrl_clk]
