# ser8 divided clocks, for signoff STA (read after constraint.sdc). Counter value n = t mod 8 after clk
# rising edge t; source edge numbers: 1 = first rise, 2 = first fall, 3 = second rise, ...
#   c2 = n[0]: rises at t=1, falls t=2 -> edges {3 5 7}
#   c4 = n[1]: rises at t=2, falls t=4 -> edges {5 9 13}
#   c8 = n[2]: rises at t=4, falls t=8 -> edges {9 17 25}
create_generated_clock -name c2 -source [get_ports clk] -edges {3 5 7}   [get_pins u_cnt0/Q]
create_generated_clock -name c4 -source [get_ports clk] -edges {5 9 13}  [get_pins u_cnt1/Q]
create_generated_clock -name c8 -source [get_ports clk] -edges {9 17 25} [get_pins u_cnt2/Q]
# Word interface: the block hands its word clock out on port wclk (= c8 through the routed buffers);
# the word source launches din on the FALLING edge of wclk (verilog/tb/tb_serdes.v does so), and the
# word register l4 takes it on the next rising edge of c8, half a word period (4 bit periods) later.
# wclk at the port is a generated clock of c8, so the port's own network delay (propagated) is part
# of the launch time; min/max are the source's clock-to-output range.
create_generated_clock -name wclk -master_clock c8 -source [get_pins u_cnt2/Q] -divide_by 1 [get_ports wclk]
set_input_delay -max 0.5 -clock wclk -clock_fall [get_ports {din[*]}]
set_input_delay -min 0.1 -clock wclk -clock_fall [get_ports {din[*]}]
