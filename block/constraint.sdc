current_design sip_block

# the block is combinational: a virtual clock bounds every port-to-port path
set period 10.0
set io_delay [expr {$period * 0.2}]

create_clock -name vclk -period $period

set_input_delay $io_delay -clock vclk [all_inputs]
set_output_delay $io_delay -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
