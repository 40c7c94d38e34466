# OpenSTA side of flow/liberty/sta_tran.py: the slack of one setup or hold check per placed case.
# Env: STA_LIB (Liberty under check), STA_NETLIST, STA_TOP (one flop, instance u, every pin a top port),
# STA_CLOCK (clock pin), STA_CLOCK_EDGE (rise|fall: the ff's clocked_on), STA_PERIOD_PS,
# STA_CASES (lines: id pin setup|hold rise|fall offset_ps d_slew_ps ck_rise_slew_ps ck_fall_slew_ps, the
# transitions of the case's table corner, so that the check reads that entry of the table;
# offset in the constraint's sense, measured at the pins: setup = CK - D, hold = D - CK),
# STA_OUT (lines: id slack_ps). Times in ps throughout.
read_liberty $::env(STA_LIB)
# after read_liberty: the library's own units (1ns) are set by the first library read, and the
# command units must not be taken for them; ps with 6 digits prints OpenSTA's float slack unrounded
set_cmd_units -time ps -digits 6
read_verilog $::env(STA_NETLIST)
link_design $::env(STA_TOP)
set period $::env(STA_PERIOD_PS)
create_clock -name ck -period $period [get_ports $::env(STA_CLOCK)]
# the negative-edge cells: input delays refer to the clock's falling edge, the check's own edge
set cf [expr {$::env(STA_CLOCK_EDGE) eq "fall" ? {-clock_fall} : {}}]

set fin [open $::env(STA_CASES)]
set cases [split [read $fin] "\n"]
close $fin
set out [open $::env(STA_OUT) w]
foreach line $cases {
  if {$line eq ""} { continue }
  lassign [split $line "\t"] id pin check edge off slew ckr ckf
  set other [expr {$edge eq "rise" ? "fall" : "rise"}]
  set port [get_ports $pin]
  set_clock_transition -rise $ckr [get_clocks ck]
  set_clock_transition -fall $ckf [get_clocks ck]
  set_input_transition -$edge $slew $port
  if {$check eq "setup"} {
    # launched by the active edge one period before the capturing edge: D arrives `off` before it
    set_input_delay -clock ck {*}$cf -max -$edge [expr {$period - $off}] $port
    set prop slack_max
    set unused slack_min
  } else {
    # launched by the same active edge the hold check refers to: D arrives `off` after it
    set_input_delay -clock ck {*}$cf -min -$edge $off $port
    set prop slack_min
    set unused slack_max
  }
  set pinobj [get_pins u/$pin]
  set s [get_property $pinobj ${prop}_$edge]
  # a delay given with -rise (-fall) and -max (-min) only must constrain that edge and check only
  foreach p [list ${prop}_$other ${unused}_rise ${unused}_fall] {
    set o [get_property $pinobj $p]
    if {$o ne "INF"} { error "case $id: $p of u/$pin is $o, not INF: the input delay constrains more than the $check $edge" }
  }
  if {$s eq "INF"} { error "case $id: ${prop}_$edge of u/$pin is INF: the $check check was not timed" }
  unset_input_delay -clock ck {*}$cf $port
  if {[get_property $pinobj ${prop}_$edge] ne "INF"} { error "case $id: the input delay was not removed" }
  puts $out "$id\t$s"
}
close $out
exit
