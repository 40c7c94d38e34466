# Magic batch parasitic extraction (C-only) of one cell from a GDS file.
# Run through flow/magic/extract.sh, which sets the variables below in the environment:
#   EVF_GDS   GDS file to read
#   EVF_CELL  top cell to extract
#   EVF_OUT   run folder of this extraction alone (<OUTDIR>/work/<cell>, Magic's working directory);
#             the .ext files and <cell>.spice go there, extract.sh moves the netlist to <OUTDIR>
# Output: <EVF_OUT>/<cell>.spice, an ngspice subcircuit with w/l/ad/as/pd/ps on every device
# (sg13_lv_nmos / sg13_lv_pmos subcircuit calls) and every coupling and ground capacitance.
set gds  $::env(EVF_GDS)
set cell $::env(EVF_CELL)
set out  $::env(EVF_OUT)

gds readonly true
gds read $gds
if {[lsearch [cellname list allcells] $cell] < 0} {
    puts stderr "extract.tcl: cell $cell not found in $gds"
    quit -noprompt
}
load $cell
select top cell
extract path $out
extract all
# lvs: hierarchy flattened into one subcircuit, ports from the labels;
# it sets cthresh to infinity, so cthresh 0 must follow to keep every capacitance.
ext2spice lvs
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -p $out -o $out/$cell.spice
quit -noprompt
