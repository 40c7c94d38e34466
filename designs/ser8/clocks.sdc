# ser8 divided clocks, for signoff STA (read after constraint.sdc). Counter value n = t mod 8 after clk
# rising edge t; source edge numbers: 1 = first rise, 2 = first fall, 3 = second rise, ...
#   c2 = n[0]: rises at t=1, falls t=2 -> edges {3 5 7}
#   c4 = n[1]: rises at t=2, falls t=4 -> edges {5 9 13}
#   c8 = n[2]: rises at t=4, falls t=8 -> edges {9 17 25}
create_generated_clock -name c2 -source [get_ports clk] -edges {3 5 7}   [get_pins u_cnt0/Q]
create_generated_clock -name c4 -source [get_ports clk] -edges {5 9 13}  [get_pins u_cnt1/Q]
create_generated_clock -name c8 -source [get_ports clk] -edges {9 17 25} [get_pins u_cnt2/Q]
set_input_delay 0.2 -clock c8 [get_ports {din[*]}]
