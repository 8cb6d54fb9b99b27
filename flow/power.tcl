# Power, cells and area at the typical corner

set results $::env(TXPLL_RESULTS)

# Load the typical Liberty and the final layout
read_liberty $::env(TXPLL_LIBERTY)
read_db $results/6_final.odb
set ::clock_tree_built 1
source $::env(TXPLL_SDC)
read_spef $results/6_final.spef

# Estimate power without vectors
# Every clock runs at its SDC period, and data inputs toggle in one cycle of
# ten, the tool's default.
report_power
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
puts [format "txpll power_mw %.4f" [expr {$total * 1e3}]]

# Count the cells and their area, fill left out
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set die [$block getDieArea]
puts "txpll cells $cells"
puts [format "txpll cell_area_um2 %.1f" $area]
puts [format "txpll die_area_um2 %.1f" [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]
