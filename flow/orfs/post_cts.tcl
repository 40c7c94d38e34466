# ORFS POST_CTS_TCL hook (designs/common.mk sets it for a block whose spec states generated clocks).
# Sourced by ORFS's cts.tcl after clock_tree_synthesis, its timing repair and detailed placement, before
# 4_1_cts.odb and 4_cts.sdc are written.
#
# The block's ORFS SDC holds the bit clock only: OpenROAD's clock_tree_synthesis dies (signal 11) on a
# generated clock defined at a flop's Q pin. Until here, the flow timed the flops clocked by the counter
# (ser8 c2/c4/c8, des8 c8) as unclocked and buffered their clock nets as data nets. Once the clock tree
# exists, this hook
#  1. repairs slew, capacitance and fanout once more (ORFS's repair_design_helper) while those nets are
#     still data nets: from here on they are clock nets, which repair_design leaves alone (global route
#     marks every net of their clock network CLOCK and its repair_design skips them);
#  2. reads the signoff-only constraints (EVF_DERIVED_SDC: the generated clocks and the I/O delays stated
#     against them) on top of the ORFS SDC, as the signoff SDC does, and sets every clock propagated (as
#     the signoff STA does);
#  3. runs ORFS's own setup and hold repair again (repair_timing_helper: the same HOLD_SLACK_MARGIN,
#     SETUP_SLACK_MARGIN and TNS_END_PERCENT as the CTS stage), the cells of EVF_POST_CTS_DONT_USE left
#     out of it (designs/common.mk says why), then detailed placement and check_placement as cts.tcl does
#     after its repair.
# 4_cts.sdc, written after this hook, carries the generated clocks to global route (whose repair_timing
# then sees them) and to 6_final.sdc.

set evf_fh [open $::env(EVF_DERIVED_SDC)]
set evf_n [llength [regexp -all -inline -line {^[ \t]*[^# \t\n].*$} [read $evf_fh]]]
close $evf_fh
if { $evf_n == 0 } {
  puts "post_cts.tcl: $::env(EVF_DERIVED_SDC) holds no constraint; nothing to do"
  return
}

proc evf_report { what } {
  puts "post_cts.tcl: $what"
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  puts "post_cts.tcl: max slew [sta::max_slew_violation_count], max capacitance\
    [sta::max_capacitance_violation_count], max fanout [sta::max_fanout_violation_count]"
}

proc evf_detailed_placement { } {
  set result [catch { detailed_placement } msg]
  if { $result != 0 } {
    save_progress 4_1_error
    error "Detailed placement failed in post_cts.tcl: $msg"
  }
}

# 1. the counter's nets as data nets, one last time
log_cmd estimate_parasitics -placement
evf_report "after CTS (generated clocks not yet read)"
repair_design_helper
evf_detailed_placement
log_cmd estimate_parasitics -placement

# 2. the generated clocks
log_cmd read_sdc $::env(EVF_DERIVED_SDC)
set_propagated_clock [all_clocks]
set evf_names {}
foreach evf_c [all_clocks] { lappend evf_names [get_name $evf_c] }
puts "post_cts.tcl: clocks [lsort $evf_names]"
evf_report "with the generated clocks, before the repair"

# 3. timing repair with them
if { !$::env(SKIP_CTS_REPAIR_TIMING) } {
  set evf_cells {}
  if { [info exists ::env(EVF_POST_CTS_DONT_USE)] } {
    foreach evf_p $::env(EVF_POST_CTS_DONT_USE) {
      set evf_cells [concat $evf_cells [get_lib_cells -quiet */$evf_p]]
    }
  }
  if { [llength $evf_cells] > 0 } {
    set evf_names {}
    foreach evf_c $evf_cells { lappend evf_names [get_name $evf_c] }
    puts "post_cts.tcl: not used in this repair: [lsort -unique $evf_names]"
    set_dont_use $evf_cells
  }
  repair_timing_helper
  if { [llength $evf_cells] > 0 } {
    unset_dont_use $evf_cells
    # the cells ORFS keeps out stay out
    set_dont_use $::env(DONT_USE_CELLS)
  }
  evf_detailed_placement
  check_placement -verbose
  log_cmd estimate_parasitics -placement
}
evf_report "after the repair with the generated clocks"
