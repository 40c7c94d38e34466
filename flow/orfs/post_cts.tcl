# ORFS POST_CTS_TCL hook (designs/common.mk sets it for a block whose spec states generated clocks).
# Sourced by ORFS's cts.tcl after clock_tree_synthesis, its timing repair and detailed placement, before
# 4_1_cts.odb and 4_cts.sdc are written.
#
# The block's ORFS SDC holds the bit clock only: OpenROAD's clock_tree_synthesis dies (signal 11) on a
# generated clock defined at a flop's Q pin. Until here, the flow timed the flops clocked by the counter
# (ser8 c2/c4/c8, des8 c8) as unclocked and buffered their clock nets as data nets. Once the clock tree
# exists, this hook reads the signoff-only constraints (EVF_DERIVED_SDC: the generated clocks and the I/O
# delays stated against them, written by flow/spec.py from the spec), sets every clock propagated (as the
# signoff STA does) and runs ORFS's own setup and hold repair again (repair_timing_helper: the same
# HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN and TNS_END_PERCENT as the CTS stage; the cells of
# EVF_POST_CTS_DONT_USE left out of it, see below), then detailed placement and check_placement as cts.tcl
# does after its repair. 4_cts.sdc, written after this hook, carries the generated clocks to global route
# (whose repair then sees them) and to 6_final.sdc.

if { ![info exists ::env(EVF_DERIVED_SDC)] || ![file readable $::env(EVF_DERIVED_SDC)] } {
  error "post_cts.tcl: EVF_DERIVED_SDC is not set or not readable (run the blocks through make designs)"
}
set evf_derived $::env(EVF_DERIVED_SDC)
set evf_fh [open $evf_derived]
set evf_lines [regexp -all -inline -line {^[ \t]*[^# \t\n].*$} [read $evf_fh]]
close $evf_fh
if { [llength $evf_lines] == 0 } {
  puts "post_cts.tcl: $evf_derived holds no constraint; nothing to do"
  return
}

puts "post_cts.tcl: reading the derived clocks of $evf_derived"
log_cmd read_sdc $evf_derived
set_propagated_clock [all_clocks]
set evf_clocks {}
foreach evf_c [all_clocks] { lappend evf_clocks [get_name $evf_c] }
puts "post_cts.tcl: clocks [lsort $evf_clocks]"
log_cmd estimate_parasitics -placement
puts "post_cts.tcl: before repair with the derived clocks"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

if { !$::env(SKIP_CTS_REPAIR_TIMING) } {
  # Hold cells: the kit's delay cells (EVF_POST_CTS_DONT_USE, designs/common.mk) are left out of this
  # repair: a path to a word register has half a bit period between its setup and hold edges, and RSZ
  # undoes a delay cell that breaks setup (sg13g2_dlygate4sd3_1 is 0.61 ns at the slow corner) rather
  # than trying a buffer, leaving the hold violation. They are allowed again after it.
  set evf_dont_use {}
  if { [info exists ::env(EVF_POST_CTS_DONT_USE)] } {
    foreach evf_p $::env(EVF_POST_CTS_DONT_USE) {
      set evf_dont_use [concat $evf_dont_use [get_lib_cells -quiet */$evf_p]]
    }
  }
  if { [llength $evf_dont_use] > 0 } {
    set evf_names {}
    foreach evf_c $evf_dont_use { lappend evf_names [get_name $evf_c] }
    puts "post_cts.tcl: not used in this repair: [lsort -unique $evf_names]"
    set_dont_use $evf_dont_use
  }
  repair_timing_helper
  if { [llength $evf_dont_use] > 0 } {
    unset_dont_use $evf_dont_use
    # the cells ORFS itself keeps out stay out
    set_dont_use $::env(DONT_USE_CELLS)
  }

  set result [catch { detailed_placement } msg]
  if { $result != 0 } {
    save_progress 4_1_error
    error "Detailed placement failed after the derived clocks' repair: $msg"
  }
  check_placement -verbose
  log_cmd estimate_parasitics -placement
}
puts "post_cts.tcl: after repair with the derived clocks"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
