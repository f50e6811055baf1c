current_design ldo_seq

set period 500.0
create_clock -name clk -period $period [get_ports clk]

# drivers and loads of the top level
# Each output drives one buf_2 input of 1.7 fF, taken with its wire as 5 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n tm_start rail_high}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {tm_count[*]}]
set_load 0.005 [all_outputs]

# port budgets
# Inputs change at the earliest on the clock edge and settle within a fifth of the period.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
