current_design sequencer

# CLOCK
create_clock -name clk -period 100 [get_ports clk]

# DERATES
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers once the tree is built.
# at_mean_arrival times the design, so the loads must be set before it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# DEC is taken on the falling edge and arrives 10 to 45 ns after the rising edge. The
# 45 ns bound is the latest that the dec_margin row allows, 5 ns before the falling edge.
set_input_delay {*}$outside -max 45 [get_ports dec]
set_input_delay {*}$outside -min 10 [get_ports dec]

set_output_delay {*}$outside 25 [all_outputs]

# POWER-DOWN
# PD clears every flop asynchronously. Its release is seen only through the two-flop
# synchronizer, and every other flop holds its reset value until the second stage rises,
# so PD is not timed against CLK. It is bounded to one period instead, so that no flop
# leaves reset a clock later than the others.
# The input delay only gives the port its clock, and the bound replaces its setup check.
set_input_delay {*}$outside 0 [get_ports pd]
set_max_delay 100 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
