# Routed controller timing at one corner

set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)

# Extract afresh and scale the wires to the corner, 11% from nominal as in the
# kit's flow, so that slow meets the most RC and fast the least.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
adjust_rc -res_factor $::env(FLOW_RC_FACTOR) -cc_factor $::env(FLOW_RC_FACTOR) -gndc_factor $::env(FLOW_RC_FACTOR)
write_spef $reports/6_final_$corner.spef
read_spef $reports/6_final_$corner.spef

# Read the constraints with the tree built, then the parasitics again for the new loads.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $reports/6_final_$corner.spef

# report paths
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 > $reports/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical_$corner.rpt
check_setup -verbose > $reports/check_setup_$corner.rpt

# print figures
puts "corner = $corner"
puts [format "setup_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "hold_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
puts "antenna_violations = [check_antennas]"

# count placed logic cells, leaving out fill
set cells 0
set area 0.0
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" $area]
