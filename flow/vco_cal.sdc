# vco_cal constraints

# Divided VCO
# 127 edges in the 500 ns window is 254 MHz at most. The clock comes first,
# since synthesis takes its target period from the first clock.
create_clock -name fdiv -period 3.9 [get_ports fdiv]

# Reference clock, 16 MHz
create_clock -name clk_ref -period 62.5 [get_ports clk_ref]

# Separate the two domains
# The window enters fdiv through a two-flop synchroniser, and the count is
# read one reference cycle after the window closes, when it has long stopped.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks fdiv]

set_clock_uncertainty 0.1 [all_clocks]

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# Budget the outputs
set_output_delay 12.5 -clock clk_ref [all_outputs]

# Leave the reset untimed
# rst_n is asynchronous. The code register leaves reset on rst_n itself and
# takes 0 on the first edge after release, so a recovery miss there is
# harmless, and every other register leaves reset through a synchroniser.
set_false_path -from [get_ports rst_n]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
