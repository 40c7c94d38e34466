#!/usr/bin/env bash
# Usage: flow/liberty/sta_check.sh OUTDIR CELL...  — OpenSTA reads the kit Liberty and the evalflop
# Liberty file (views/lib) of each characterised corner (spec/evalflop.toml flow.characterised, by the
# corner's Liberty name), times a netlist with every cell of that file (OUTDIR/allcells_<liberty>.v)
# and records one result per corner (reads cleanly: no warning/error) and per cell (a path through the
# cell at every corner; a cell a corner's file leaves out must be withdrawn and named there as left out,
# flow/dont_use.sh). The bench (clock, I/O delays, transition, load) is [bench.liberty_sta], read by
# sta_check.tcl from the specification's Tcl array file: $SPEC_TCL when set, else build/spec/spec.tcl
# (the top Makefile writes it), written afresh into OUTDIR when missing or older than the specification.
set -u
out=$1; shift
cells="$*"
mkdir -p "$out"
spec_tcl=${SPEC_TCL:-build/spec/spec.tcl}
if [ ! -f "$spec_tcl" ] || [ spec/evalflop.toml -nt "$spec_tcl" ] || [ flow/spec.py -nt "$spec_tcl" ]; then
  spec_tcl=$out/spec.tcl
  python3 flow/spec.py tcl "$spec_tcl" || exit 1
fi
corners=$(python3 flow/spec.py get flow.characterised) || exit 1
libs=""
for k in $corners; do libs="$libs $(python3 flow/spec.py get corner.$k.liberty)" || exit 1; done
libs=${libs# }
first=${libs%% *}
# a cell passes its path item when each corner's file times it or names it as withdrawn
want=""; for l in $libs; do want="${want}ok"; done
kitlib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
declare -A seen
for corner in $libs; do
  lib=views/lib/evalflop_$corner.lib
  rm -f "$out/left_out_$corner.txt"
  here=$(flow/liberty/in_lib.sh in "$lib" $cells) || exit 1
  for c in $(flow/liberty/in_lib.sh out "$lib" $cells); do
    if flow/dont_use.sh "$c" "$lib" >> "$out/left_out_$corner.txt" 2>&1; then seen[$c]="${seen[$c]:-}ok"
    else echo "$c: not in $lib and not withdrawn there" >> "$out/left_out_$corner.txt"; fi
  done
  target/release/charz-lib verilog --to "$out/allcells_$corner.v" $here || exit 1
  log=$out/sta_$corner.log
  KIT_LIB=$kitlib/sg13g2_stdcell_$corner.lib EVF_LIB=$lib NETLIST=$out/allcells_$corner.v CELLS="$here" \
    SPEC_TCL=$spec_tcl sta -no_init -no_splash -exit flow/liberty/sta_check.tcl > "$log" 2>&1
  rc=$?
  if [ $rc -eq 0 ] && ! grep -qiE 'warning|error' "$log"; then st=pass; else st=fail; fi
  flow/result.sh liberty-check read-$corner $st "$log"
  echo "liberty-check read-$corner $st ($log)"
  for c in $here; do
    pin=Q; case $c in evf_inv*) pin=Y;; esac
    blk=$(awk -v c="$c" '$0=="EVF-PATH-BEGIN "c{on=1;next} $0=="EVF-PATH-END "c{on=0} on' "$log")
    if printf '%s\n' "$blk" | grep -q "u_$c/$pin ($c)" && printf '%s\n' "$blk" | grep -q 'slack'; then
      seen[$c]="${seen[$c]:-}ok"; fi
  done
done
for c in $cells; do
  if [ "${seen[$c]:-}" = "$want" ]; then st=pass; else st=fail; fi
  flow/result.sh liberty-check path-$c $st "$out/sta_$first.log"
  echo "liberty-check path-$c $st"
done
