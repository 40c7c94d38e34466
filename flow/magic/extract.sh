#!/usr/bin/env bash
# Usage: flow/magic/extract.sh GDS CELL OUTDIR
# Magic batch C-only extraction with the kit's magicrc (flow/magic/extract.tcl).
# Writes OUTDIR/CELL.spice, OUTDIR/CELL.extract.log, and OUTDIR/CELL.pex.tsv
# (cell, MOSFETs, capacitors, seconds); Magic's own files stay in its run folder OUTDIR/work/CELL.
set -euo pipefail
gds=$(realpath "$1"); cell=$2; out=$3
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT PDK=ihp-sg13g2
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$out"; out=$(realpath "$out")
rm -f "$out/$cell.spice" "$out/$cell.pex.tsv"
# One run folder per extraction: make -j and xargs -P extract many cells into one OUTDIR at a time,
# and Magic writes into its working directory and where `extract path` points (the .ext file of every
# cell of the hierarchy: a routed block holds library cells, so two runs sharing a folder could write
# the same <subcell>.ext at once). So Magic runs in OUTDIR/work/CELL, emptied first, with the .ext
# files and the netlist written there, and the finished netlist is moved to OUTDIR/CELL.spice. The
# folder is kept beside the netlist (under build/ in every make rule) to look at the .ext files.
work=$out/work/$cell
rm -rf "$work"; mkdir -p "$work"
t0=$(date +%s.%N)
( cd "$work" && EVF_GDS=$gds EVF_CELL=$cell EVF_OUT=$work \
    magic -dnull -noconsole -rcfile "$rc" "$here/extract.tcl" ) > "$out/$cell.extract.log" 2>&1 </dev/null
t1=$(date +%s.%N)
if [ ! -s "$work/$cell.spice" ] || ! grep -qi "^\.subckt $cell " "$work/$cell.spice"; then
  echo "extract.sh: no subcircuit $cell in $work/$cell.spice (see $out/$cell.extract.log)" >&2; exit 1
fi
# Magic writes the capacitors in hash-table order and with either node first, both of which change from
# run to run (same elements); that moves ngspice's matrix sums in the last digits and so the Liberty
# figures at their rounding edge. Each is written with its nodes in name order, and the capacitors of each
# subcircuit sorted and renumbered in place of its first one, so a netlist is reproducible. A routed block's
# extraction holds one subcircuit per cell master beside the top: each capacitor stays in the subcircuit
# Magic wrote it in (its nodes are that subcircuit's nodes). A cell's extraction is one subcircuit.
python3 - "$work/$cell.spice" <<'PY'
import re, sys
p = sys.argv[1]
lines = open(p).read().split('\n')
cap = re.compile(r'^C\d+ (\S+) (\S+) (\S+)$')
# sections: a subcircuit from its .subckt line to its .ends, and the lines between subcircuits
sec, n = [], 0
for l in lines:
    w = l.split()[:1]
    if w and w[0].lower() == '.subckt':
        n += 1
    sec.append(n)
    if w and w[0].lower() == '.ends':
        n += 1
out, placed = [], set()
for i, l in enumerate(lines):
    if not cap.match(l):
        out.append(l)
    elif sec[i] not in placed:
        placed.add(sec[i])
        caps = sorted(' '.join(sorted(m.group(1, 2)) + [m.group(3)])
                      for m in (cap.match(x) for j, x in enumerate(lines) if sec[j] == sec[i]) if m)
        out += [f'C{k} {c}' for k, c in enumerate(caps)]
if placed:
    open(p, 'w').write('\n'.join(out))
PY
mv "$work/$cell.spice" "$out/$cell.spice"
nmos=$(grep -ci '^X.* sg13_' "$out/$cell.spice" || true)
ncap=$(grep -ci '^C' "$out/$cell.spice" || true)
awk -v c="$cell" -v m="$nmos" -v k="$ncap" -v a="$t0" -v b="$t1" \
  'BEGIN{printf "%s\t%d\t%d\t%.2f\n", c, m, k, b-a}' > "$out/$cell.pex.tsv"
