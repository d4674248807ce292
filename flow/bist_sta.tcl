#-----------------------------------------------------------------------
# bist_sta.tcl : routed controller timed at one Liberty corner
#-----------------------------------------------------------------------
# Run by openroad with BIST_RESULTS (the flow's results folder),
# BIST_LIBERTY (that corner's Liberty files) and BIST_SDC set. Only one
# corner is loaded, so no clock latency mixes corners.

foreach library $::env(BIST_LIBERTY) {
    read_liberty $library
}
read_db   $::env(BIST_RESULTS)/6_final.odb
read_sdc  $::env(BIST_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(BIST_RESULTS)/6_final.spef

# Worst paths and slacks
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Standard cells other than filler
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {![[$instance getMaster] isFiller]} {incr cells}
}
puts "standard cells $cells"
puts "timing finished"
