# Select logic: every flop on the falling edge of the 10 MHz clk
current_design docara_ctrl

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# gain1, gain0 and rst_n are asynchronous to clk and go to two-flop synchronisers only
# (rst_n to the clear pins of the reset synchroniser), so they are false paths.
set_input_delay 0 -clock clk [get_ports {gain1 gain0 rst_n}]
set_false_path -from [get_ports {gain1 gain0 rst_n}]
set_input_transition 0.5 [get_ports {clk gain1 gain0 rst_n}]

# The enables and ready drive the stage's switch gates, which need them 20 ns after the falling edge.
set_output_delay 20 -clock clk -clock_fall [all_outputs]
set_load 0.05 [all_outputs]
