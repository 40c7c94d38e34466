#!/usr/bin/env bash
# Usage: flow/liberty/sta_check.sh OUTDIR CELL...  — OpenSTA reads the kit Liberty and both evalflop
# Liberty files (views/lib), times build/liberty/allcells.v at each corner and records one result per
# corner (reads cleanly: no warning/error) and per cell (a path through the cell at both corners).
set -u
out=$1; shift
cells="$*"
mkdir -p "$out"
kitlib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
target/release/charz-lib verilog --to "$out/allcells.v" $cells || exit 1
declare -A seen
for corner in typ_1p20V_25C slow_1p08V_125C; do
  log=$out/sta_$corner.log
  KIT_LIB=$kitlib/sg13g2_stdcell_$corner.lib EVF_LIB=views/lib/evalflop_$corner.lib NETLIST=$out/allcells.v CELLS="$cells" \
    sta -no_init -no_splash -exit flow/liberty/sta_check.tcl > "$log" 2>&1
  rc=$?
  if [ $rc -eq 0 ] && ! grep -qiE 'warning|error' "$log"; then st=pass; else st=fail; fi
  flow/result.sh liberty-check read-$corner $st "$log"
  echo "liberty-check read-$corner $st ($log)"
  for c in $cells; do
    pin=Q; case $c in evf_inv*) pin=Y;; esac
    blk=$(awk -v c="$c" '$0=="EVF-PATH-BEGIN "c{on=1;next} $0=="EVF-PATH-END "c{on=0} on' "$log")
    if printf '%s\n' "$blk" | grep -q "u_$c/$pin ($c)" && printf '%s\n' "$blk" | grep -q 'slack'; then
      seen[$c]="${seen[$c]:-}ok"; fi
  done
done
for c in $cells; do
  if [ "${seen[$c]:-}" = okok ]; then st=pass; else st=fail; fi
  flow/result.sh liberty-check path-$c $st "$out/sta_typ_1p20V_25C.log"
  echo "liberty-check path-$c $st"
done
