#!/usr/bin/env bash
# Usage: flow/designs/ser8div_sim.sh OUTDIR VERILOG...  — the ser8div bench (verilog/tb/tb_ser8div.v) on the
# ser8div and des8 modules of VERILOG (their routed netlists, or RTL: designs/ is on the include path, so
# ser8div.v reads ser8's RTL through its `include), one run per modulus (+mc=0, +mc=1). The kit cells the
# files and the files they include instantiate get the kit's models (flow/orfs/kit_models.py), ours
# verilog/evalflop.v. Prints the bench's lines; exit 0 only when both runs print their PASS line.
set -u
out=$1; shift
root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$out"; rm -f "$out/sim.txt" "$out/tb.vvp"
[ $# -ge 1 ] || { echo "FAIL ser8div: no netlist given"; exit 1; }
scan=()
for f in "$@"; do
  [ -f "$f" ] || { echo "FAIL ser8div: no netlist $f"; exit 1; }
  scan+=("$f")
  for i in $(sed -n 's/^[[:space:]]*`include[[:space:]]*"\([^"]*\.v\)".*/\1/p' "$f"); do scan+=("$root/designs/$i"); done
done
"$PYTHON_EXE" "$root/flow/orfs/kit_models.py" "$out/kit_models.v" "${scan[@]}" || { echo "FAIL ser8div: kit models"; exit 1; }
iverilog -g2012 -I "$root/designs" -o "$out/tb.vvp" "$root/verilog/tb/tb_ser8div.v" "$@" "$root/verilog/evalflop.v" \
  "$out/kit_models.v" || { echo "FAIL ser8div: iverilog"; exit 1; }
for m in 0 1; do vvp -n "$out/tb.vvp" +mc=$m | tee -a "$out/sim.txt"; done
grep -q "^PASS ser8div mc=0:" "$out/sim.txt" && grep -q "^PASS ser8div mc=1:" "$out/sim.txt"
