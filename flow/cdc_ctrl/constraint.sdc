current_design cdc_ctrl

set period 31.25

create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets, from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# CMP changes after each clock edge, 1.65 ns after it at ff_hot and 3.16 ns at ss_cold in the
# comparator bench, and is sampled on both edges
set comparator [get_ports CMP]
set_input_delay {*}$outside -max 6.0 $comparator
set_input_delay {*}$outside -min 1.0 $comparator
set_input_delay {*}$outside -clock_fall -add_delay -max 6.0 $comparator
set_input_delay {*}$outside -clock_fall -add_delay -min 1.0 $comparator

# pins
set pins [get_ports {RST_N START TRIM_OFFSET[*] TRIM_GAIN[*]}]
set_input_delay {*}$outside -max 10.0 $pins
set_input_delay {*}$outside -min 0.5 $pins
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# RST_N is released through two flops, so its release only needs a recovery bound
set_false_path -hold -from [get_ports RST_N]
