# Timing and size of the routed sequencer

set results $::env(AWAKEY_RESULTS)
set reports $::env(AWAKEY_REPORTS)

# Load the layout at both corners
define_corners slow fast
read_liberty -corner slow $::env(AWAKEY_SLOW_LIB)
read_liberty -corner fast $::env(AWAKEY_FAST_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1
source $::env(AWAKEY_SDC)

# List unconstrained endpoints and loops
puts "flow: checking constraints"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# Write the worst path of every group at each corner
foreach corner {slow fast} {
    puts "flow: timing at the $corner corner"
    report_checks -corner $corner -path_delay max -group_path_count 1 -digits 4 \
        -format full_clock_expanded > $reports/${corner}_setup.rpt
    report_checks -corner $corner -path_delay min -group_path_count 1 -digits 4 \
        -format full_clock_expanded > $reports/${corner}_hold.rpt
}

# Count logic cells and their area, leaving out fill, taps and decaps
set block [ord::get_db_block]
set units [[$block getTech] getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} continue
    if {[string match *decap* [$master getName]]} continue
    incr cells
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
set die [$block getDieArea]
set die_area [expr {double([$die dx]) * [$die dy] / $units / $units}]

puts "flow cells $cells"
puts [format "flow cell_area_um2 %.2f" $cell_area]
puts [format "flow die_area_um2 %.2f" $die_area]
