read_db $::env(FLOW_ODB)
puts "antenna nets: [check_antennas -report_file $::env(FLOW_OUT)]"
