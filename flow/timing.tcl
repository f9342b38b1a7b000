# Sign-off timing of the routed controller at one corner

set corner $::env(RANZO_CORNER)
set libraries $::env([string toupper $corner]_LIB_FILES)
set report_stem $::env(REPORTS_DIR)/ranzo_$corner

read_db $::env(RESULTS_DIR)/6_final.odb
foreach library $libraries {
    read_liberty $library
}
set ::clock_tree_built 1
read_sdc $::env(RANZO_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 1 -fields {slew cap} -digits 3 \
    > ${report_stem}_setup.rpt
report_checks -path_delay min -group_path_count 1 -fields {slew cap} -digits 3 \
    > ${report_stem}_hold.rpt

report_parasitic_annotation > ${report_stem}_parasitics.rpt

# die and cells, fillers and taps left out
set block [ord::get_db_block]
set die [$block getDieArea]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] in {CORE CORE_TIEHIGH CORE_TIELOW}} {
        incr cells
        set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
    }
}
set summary [open ${report_stem}_design.rpt w]
puts $summary [format "die %.2f x %.2f um" \
    [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]]
puts $summary "cells $cells"
puts $summary [format "cell area %.1f um2" $area]
close $summary
