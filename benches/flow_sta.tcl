read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)

# parasitics, scaled to the corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
set scale $::env(FLOW_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(FLOW_OUT).spef
read_spef $::env(FLOW_OUT).spef

# the SDC takes the tree's mean arrival, so it is read after the parasitics
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# reports
set clean [check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -no_input_delay -loops -generated_clocks]
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $::env(FLOW_OUT).max.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $::env(FLOW_OUT).min.rpt

puts "constraints clean: $clean"
puts "setup slack: [format %.4f [worst_slack -max]]"
puts "hold slack: [format %.4f [worst_slack -min]]"
