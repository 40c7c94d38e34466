# prbs7: stated clock 1 GHz (1.0 ns). load is a synchronous control from outside.
set clk_period 1.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay 0.1 -clock clk [get_ports load]
set_output_delay 0.1 -clock clk [get_ports prbs]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
