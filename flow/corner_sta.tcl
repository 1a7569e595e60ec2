# Sign-off timing of one corner

# Read the routed design
puts "liberty: $::env(FLOW_LIBERTY)"
read_liberty $::env(FLOW_LIBERTY)
puts "netlist: $::env(FLOW_NETLIST)"
read_verilog $::env(FLOW_NETLIST)
link_design vco_cal
puts "constraints: $::env(FLOW_SDC)"
read_sdc $::env(FLOW_SDC)
puts "parasitics: $::env(FLOW_SPEF)"
read_spef $::env(FLOW_SPEF)

# Time the built clock tree
set_propagated_clock [all_clocks]

# Derate late paths up and early paths down
set_timing_derate -late $::env(FLOW_DERATE_LATE)
set_timing_derate -early $::env(FLOW_DERATE_EARLY)
puts "derate: late $::env(FLOW_DERATE_LATE) early $::env(FLOW_DERATE_EARLY)"

# Report the annotation and the worst paths
report_parasitic_annotation
report_checks -path_delay min_max -group_path_count 1 -format end -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "timing report complete"
