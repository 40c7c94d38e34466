# allcells: 500 MHz (2 ns); the falling-edge cells make half-cycle paths (1 ns).
set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay 0.2 -clock clk [get_ports din]
set_output_delay 0.2 -clock clk [get_ports {dout tap[*]}]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
