read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_spef $::env(RESULTS)/6_final.spef

set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1
read_sdc $::env(SDC)

# CONSTRAINTS
# rst_n has no input delay on purpose, so only the other checks must be clean.
check_setup -verbose
if {![check_setup -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]} {
    error "constraints incomplete"
}

# REPORTS
report_checks -path_delay max -fields {slew cap fanout} -digits 3 > $::env(REPORT)
report_checks -path_delay min -fields {slew cap fanout} -digits 3 >> $::env(REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(REPORT)

# FIGURES
puts "setup [format %.4f [worst_slack -max]]"
puts "hold [format %.4f [worst_slack -min]]"

set area 0.0
set cells 0
set block [ord::get_db_block]
set unit [$block getDbUnitsPerMicron]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller]} continue
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $unit / $unit}]
    incr cells
}
puts "area [format %.1f $area]"
puts "cells $cells"
