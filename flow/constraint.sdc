current_design conversion_control

# clocks
create_clock -name clk -period 50 [get_ports clk]
create_clock -name pulse -period 40 [get_ports pulse]

# The pulse count reaches clk only through the Gray code and its two-flop
# synchroniser, so the two clocks are not timed against each other. The cut also
# leaves the release of the synchronised reset at the pulse counter untimed,
# which the logic makes safe by holding pulse high (frc) through reset.
set_clock_groups -asynchronous -group clk -group pulse

# The falling edge synchroniser runs on clk itself, so its hop into the rising
# edge flops is timed as a half-cycle path, which is meant, and takes no exception.

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budget, a fifth of the clk period outside the block
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
set_input_delay -max 10 -clock clk [get_ports {rst_n start}]
set_input_delay -min 0 -clock clk [get_ports {rst_n start}]
set_output_delay -max 10 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# rst_n and start change at any time and each enters through a two-flop
# synchroniser, so they keep their setup bound and carry no hold check.
set_false_path -hold -from [get_ports {rst_n start}]
