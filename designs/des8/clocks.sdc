# des8 word clock, for signoff STA (read after constraint.sdc). The counter runs on clk's falling edges
# (through evf_inv_1); c8 = n[2], n = m mod 8 after falling edge m (at t = m + 0.5): rises at m=4, falls
# at m=8 -> source edges (1 = first rise, 2 = first fall, 2m+2 = falling edge m) {10 18 26}.
create_generated_clock -name c8 -source [get_ports clk] -edges {10 18 26} [get_pins u_cnt2/Q]
set_output_delay 0.2 -clock c8 [get_ports {dout[*]}]
