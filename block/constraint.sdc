# hatch_block: one clock, and a tenth of the period for each port's outside path
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_delay 1.0 -clock clk [get_ports shift_in]
set_output_delay 1.0 -clock clk [get_ports {shift_out count[*]}]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
