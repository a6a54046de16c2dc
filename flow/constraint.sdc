current_design ctrl

# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
set_input_transition 0.15 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Every output drives the switch gates of one group or pair and its wire to the analog blocks.
set comparators [get_ports {fcmp bcmp}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $comparators
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_load 0.015 [all_outputs]

# PORT BUDGETS
# The budgets count from the mean clock arrival at the registers, because the whole-circuit runs
# switch the analog blocks and the registers on one CLK edge. Before the tree this is the clock.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# A decision is latched at most 2.5 ns after a falling edge, and the comparator's output latch
# changes only at a strobe, so nothing moves before the falling edge.
set_input_delay {*}$outside -max 7.5 $comparators
set_input_delay {*}$outside -min 5.0 $comparators

# RST_N is released in the low phase like a decision and is timed for recovery and removal only.
set_input_delay {*}$outside -max 7.5 [get_ports rst_n]
set_input_delay {*}$outside -min 5.0 [get_ports rst_n]

# Every output reaches its switch gate within 1.5 ns of the rising edge.
set_output_delay {*}$outside -max 8.5 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
