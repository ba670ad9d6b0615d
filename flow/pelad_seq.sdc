# PELAD sequencer constraints

current_design pelad_seq

# define the 50 MHz clock
create_clock -name clk -period 20.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# set drivers and loads
# Each output drives one level shifter's input and its wire, about 20 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# bound the release of PD
# PD is asynchronous and its release is caught by the two-flop synchroniser, so the removal
# check is cut and the recovery path keeps a bound of half a period.
set_input_delay -clock clk 0.0 [get_ports PD]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports PD]
set_false_path -hold -from [get_ports PD]

# budget the outputs into the level shifters
# The shifters are not clocked, and the budget leaves them 15 ns of the cycle in which an
# output changes.
set_output_delay -clock clk -max 15.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
