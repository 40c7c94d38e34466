# des8, SDC for the ORFS run: stated bit clock 1 GHz (1.0 ns). The word clock (clocks.sdc) is NOT given
# to ORFS: OpenROAD's clock_tree_synthesis dies (signal 11) on a generated clock defined at a flop's Q pin
# here; the signoff STA (flow/orfs/sta.tcl) reads this file and clocks.sdc.
set clk_period 1.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay 0.1 -clock clk [get_ports {rst din}]
set_output_delay 0.2 -clock clk [get_ports {dout[*]}]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
