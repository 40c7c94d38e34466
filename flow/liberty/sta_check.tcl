# OpenSTA check of the evalflop Liberty views (issue 6): reads the kit Liberty and ours for one corner,
# links the generated netlist with every cell (build/liberty/allcells.v) and reports one path
# through every cell instance. Env: KIT_LIB, EVF_LIB, NETLIST, CELLS (space separated), SPEC_TCL (the
# specification's array file, flow/spec.py tcl: clock period, I/O delays, transition and load of
# [bench.liberty_sta]).
source $::env(SPEC_TCL)
read_liberty $::env(KIT_LIB)
read_liberty $::env(EVF_LIB)
read_verilog $::env(NETLIST)
link_design evf_allcells
create_clock -name clk -period $::evf_spec(bench.liberty_sta.period_ns) [get_ports clk]
set_input_delay $::evf_spec(bench.liberty_sta.input_delay_ns) -clock clk [get_ports din]
set_output_delay $::evf_spec(bench.liberty_sta.output_delay_ns) -clock clk [get_ports dout]
set_input_transition $::evf_spec(bench.liberty_sta.input_transition_ns) [all_inputs]
set_load $::evf_spec(bench.liberty_sta.output_load_pf) [get_ports dout]
foreach c $::env(CELLS) {
  if {[string match evf_inv* $c]} { set p u_$c/Y } else { set p u_$c/Q }
  puts "EVF-PATH-BEGIN $c"
  report_checks -through [get_pins $p] -path_delay max -fields {slew cap} -digits 4
  puts "EVF-PATH-END $c"
}
exit
