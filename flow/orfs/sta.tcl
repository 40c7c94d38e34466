# OpenSTA on a routed block: Liberty of one corner (kit + ours), the routed netlist, its SPEF, the block's
# SDC with propagated clocks. Reports setup/hold slack at the stated clock and the smallest clk period
# whose setup and hold slack meet the spec's limits (limit.setup_slack_ns, limit.hold_slack_ns of
# spec/evalflop.toml; bisection on the SDC's clk_period; generated clocks follow).
# env: LIBS NETLIST TOP SPEF (may be empty: no parasitics) SDC (files, read in order) CORNER (the name the
# summary carries) OUT (summary line file). The summary holds the slacks unrounded (the gate,
# flow/orfs/sta_gate.sh, compares them with the same limits: a slack printed with 3 decimals reads -0.000 at
# -0.4 ps) and the counts of max slew, max capacitance and max fanout violations against the limits of the
# Liberty files and the SDC, and of minimum pulse width violations against the Liberty's min_pulse_width
# constraints (the kit flops' clock and reset pins, our divider's CK) and the SDC's, as OpenSTA judges them.
set spec_py [file join [file dirname [file normalize [info script]]] .. spec.py]
set setup_lim [exec python3 $spec_py get limit.setup_slack_ns]
set hold_lim [exec python3 $spec_py get limit.hold_slack_ns]
foreach l $::env(LIBS) { read_liberty $l }
read_verilog $::env(NETLIST)
link_design $::env(TOP)
if {$::env(SPEF) ne ""} { read_spef $::env(SPEF) }
set sdc_text ""
foreach f $::env(SDC) { append sdc_text [read [open $f]] "\n" }
regexp {set clk_period ([0-9.]+)} $sdc_text -> stated

proc apply_period {p} {
  global sdc_text
  regsub {set clk_period [0-9.]+} $sdc_text "set clk_period $p" t
  set f [open $::env(OUT).sdc w]; puts $f $t; close $f
  read_sdc $::env(OUT).sdc
  set_propagated_clock [all_clocks]
}
proc ws {kind} {
  set v [sta::worst_slack_cmd $kind]
  return $v
}
apply_period $stated
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
# the worst minimum pulse width check (to the fs), then every violation, counted
report_check_types -min_pulse_width -verbose -digits 6
sta::redirect_string_begin
report_check_types -min_pulse_width -violators
set mpw_text [sta::redirect_string_end]
puts $mpw_text
set n_mpw [regexp -all {\(VIOLATED\)} $mpw_text]
set s_max [sta::time_sta_ui [sta::worst_slack_cmd max]]
set s_min [sta::time_sta_ui [sta::worst_slack_cmd min]]
set n_slew [sta::max_slew_violation_count]
set n_cap [sta::max_capacitance_violation_count]
set n_fanout [sta::max_fanout_violation_count]
puts "stated period $stated ns: worst setup slack $s_max ns, worst hold slack $s_min ns"
puts "violations at the stated period: max slew $n_slew, max capacitance $n_cap, max fanout $n_fanout, min pulse width $n_mpw"
# bisection for the smallest period meeting the setup and hold limits (hold does not depend on it here except
# through the generated clocks' edges, so both are checked)
# Each bisection point is judged by the majority of three periods p - 0.1 ps, p, p + 0.1 ps: OpenSTA
# pairs the edges of a generated clock and its master modulo the generated period in floating point,
# and at isolated periods (des8: 2.025 and 1.359375 ns, not 2.024 or 2.035) a launch and a capture
# edge that coincide come out one rounding step apart, so the path gets a zero-length setup window
# (slack -0.57 ns at a period where its neighbours have +0.76 ns). A real violation holds over an
# interval of periods; the vote only removes such isolated points from the min-period search. The
# verdict at the stated period above is not affected (it is a single exact evaluation).
proc meets {p} {
  global setup_lim hold_lim
  apply_period $p
  return [expr {[sta::time_sta_ui [sta::worst_slack_cmd max]] >= $setup_lim && [sta::time_sta_ui [sta::worst_slack_cmd min]] >= $hold_lim}]
}
set lo 0.05; set hi [expr {$stated * 4}]
for {set i 0} {$i < 14} {incr i} {
  set mid [expr {($lo + $hi) / 2.0}]
  set votes [expr {[meets [expr {$mid - 0.0001}]] + [meets $mid] + [meets [expr {$mid + 0.0001}]]}]
  if {$votes >= 2} { set hi $mid } else { set lo $mid }
}
set fmax [expr {1.0 / $hi}]
puts [format "min period %.3f ns (fmax %.2f GHz)" $hi $fmax]
set f [open $::env(OUT) w]
# columns: top corner stated_ns setup_slack_ns hold_slack_ns min_period_ns fmax_ghz slew_viol cap_viol fanout_viol mpw_viol
puts $f [format "%s\t%s\t%s\t%.17g\t%.17g\t%.6f\t%.4f\t%d\t%d\t%d\t%d" $::env(TOP) $::env(CORNER) $stated $s_max $s_min $hi $fmax \
  $n_slew $n_cap $n_fanout $n_mpw]
close $f
file delete $::env(OUT).sdc
