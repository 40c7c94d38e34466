# des8: stated bit clock 1 GHz (1.0 ns). The counter runs on clk's falling edges (through evf_inv_1);
# c8 = n[2], n = m mod 8 after falling edge m (edge m at t = m + 0.5): rises at m=4, falls m=8, so source
# edges (1 = first rise, 2 = first fall, 2m+2 = falling edge m) {10 18 26}.
set clk_period 1.0
create_clock -name clk -period $clk_period [get_ports clk]
create_generated_clock -name c8 -source [get_ports clk] -edges {10 18 26} [get_pins u_cnt2/Q]
set_input_delay 0.1 -clock clk [get_ports {rst din}]
set_output_delay 0.2 -clock c8 [get_ports {dout[*]}]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
