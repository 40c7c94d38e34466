#!/usr/bin/env bash
# Usage: flow/magic/extract.sh GDS CELL OUTDIR
# Magic batch C-only extraction with the kit's magicrc (flow/magic/extract.tcl).
# Writes OUTDIR/CELL.spice, OUTDIR/CELL.extract.log, and OUTDIR/CELL.pex.tsv
# (cell, MOSFETs, capacitors, seconds).
set -euo pipefail
gds=$(realpath "$1"); cell=$2; out=$3
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT PDK=ihp-sg13g2
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$out"; out=$(realpath "$out")
rm -f "$out/$cell.spice" "$out/$cell.pex.tsv"
t0=$(date +%s.%N)
# Magic writes scratch files in its working directory: run it inside OUTDIR.
( cd "$out" && EVF_GDS=$gds EVF_CELL=$cell EVF_OUT=$out \
    magic -dnull -noconsole -rcfile "$rc" "$here/extract.tcl" ) > "$out/$cell.extract.log" 2>&1 </dev/null
t1=$(date +%s.%N)
if [ ! -s "$out/$cell.spice" ] || ! grep -qi "^\.subckt $cell " "$out/$cell.spice"; then
  echo "extract.sh: no subcircuit $cell in $out/$cell.spice (see $out/$cell.extract.log)" >&2; exit 1
fi
nmos=$(grep -ci '^X.* sg13_' "$out/$cell.spice" || true)
ncap=$(grep -ci '^C' "$out/$cell.spice" || true)
awk -v c="$cell" -v m="$nmos" -v k="$ncap" -v a="$t0" -v b="$t1" \
  'BEGIN{printf "%s\t%d\t%d\t%.2f\n", c, m, k, b-a}' > "$out/$cell.pex.tsv"
