set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set build [expr {[info exists ::env(SYNTH_BUILD)] ? $::env(SYNTH_BUILD) : "build/rtl"}]

# the clock gates instantiate the kit's cell, known from its Liberty
yosys read_liberty -lib $library
yosys read_slang -D SYNTHESIS rtl/cdc_ctrl.sv --top cdc_ctrl
yosys synth -top cdc_ctrl -flatten

# mapping
yosys dfflibmap -liberty $library
yosys abc -liberty $library -dont_use {sky130_fd_sc_hd__lpflow_*} -dont_use {sky130_fd_sc_hd__probe*}
yosys opt_clean -purge
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys splitnets
yosys opt_clean -purge

yosys tee -o $build/cdc_ctrl.syn.stat stat -liberty $library
yosys write_verilog -noattr -noexpr $build/cdc_ctrl.syn.v
