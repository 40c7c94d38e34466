# the STA gate's cases: the blocks' SDC form (the SDC flow/spec.py writes for a block), clk_period as sta.tcl expects it
set clk_period 1.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay 0.1 -clock clk [get_ports {d rst_n}]
set_output_delay 0.1 -clock clk [get_ports q]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
