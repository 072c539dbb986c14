# Phase generator, 7.68 MHz, registers on both clock edges.
current_design phasegen

set period 130.208
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [list [get_ports rst_n] [get_ports tm] [get_ports {bsel[*]}]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# tm, bsel and rst_n come from registers on the rising edge of clk
set_input_delay {*}$outside -max 20.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs

# Every phase output changes on either edge and is read by the phase drivers
# within a slot, so it is budgeted against both edges.
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
set_output_delay {*}$outside -clock_fall -add_delay -max 10.0 [all_outputs]
set_output_delay {*}$outside -clock_fall -add_delay -min 0.0 [all_outputs]
