# slow and fast corners with the routed parasitics
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v44.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib

set results $::env(FLOW_RESULTS)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# paths for the record
set report $::env(FLOW_REPORT)
foreach corner {slow fast} {
  report_checks -path_delay min_max -scenes $corner -group_path_count 5 -format end > $report.$corner
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded >> $report.$corner
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > $report.electrical

# results
puts "flow_result setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "flow_result hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "flow_result antenna_nets [check_antennas -report_file $::env(FLOW_REPORT).antenna]"
