# Worst slack at one corner

set results $::env(FLOW_RESULTS)

# load the routed block with this corner's Liberty alone
read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]

# Read the parasitics after the SDC, because a load set later is timed wrongly.
read_spef $results/6_final.spef
report_parasitic_annotation

# check the constraints
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# report the worst slack
puts "liberty: [join [lmap library [get_libs *] {get_full_name $library}]]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format end -group_path_count 3
