# Cell count and cell area of a routed block, fill cells excluded; flops counted by master name.
# env: ODB OUT (one line: top, cells, cell_area_um2, flops, flop_area_um2, core_area_um2, flop master)
read_db $::env(ODB)
set block [ord::get_db_block]
set n 0; set area 0.0; set nf 0; set farea 0.0; set fm ""
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set name [$m getName]
  if {[regexp {fill|decap} $name]} continue
  set a [expr {[ord::dbu_to_microns [$m getWidth]] * [ord::dbu_to_microns [$m getHeight]]}]
  incr n; set area [expr {$area + $a}]
  if {[regexp {^evf_(tspc|tspcs|tspcr|etspc|etspcf|c2mos)_|^sg13g2_df} $name]} { incr nf; set farea [expr {$farea + $a}]; set fm $name }
}
set core [$block getCoreArea]
set ca [expr {[ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]]}]
set f [open $::env(OUT) w]
puts $f [format "%s\t%d\t%.2f\t%d\t%.2f\t%.1f\t%s" [$block getName] $n $area $nf $farea $ca $fm]
close $f
