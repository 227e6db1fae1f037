# ----------------------------------------------------------------------------
# constraint.sdc   timing constraints of the sequencer
# ----------------------------------------------------------------------------
set clock_period 1041.667
set io_fraction  0.2

# clock
create_clock -name clk -period $clock_period [get_ports clk]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports rst_n]
set_load 0.02 [all_outputs]

set_input_delay  -clock clk -max [expr {$clock_period * $io_fraction}] [get_ports rst_n]
set_input_delay  -clock clk -min 0 [get_ports rst_n]
set_output_delay -clock clk -max [expr {$clock_period * $io_fraction}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
