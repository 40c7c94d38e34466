#!/usr/bin/env bash
# Usage: flow/rules_block.sh EVALFLOP CDL TOP REPORT — the composition-rule checker on a block's
# transistor netlist (block CDL + cell CDLs + kit CDL, flattened), clock `clk`; exit 0 when it passes.
# A block passes when the checker finds no violation, or when every finding lies inside one instance
# of a library cell whose own expected verdict (tests/cases/rules/expected.tsv) is FAIL on that very
# rule (a withdrawn cell, views/lib/dont_use.tsv, whose findings are true violations of the cell itself):
# anything between cells, any unclassified block, any other rule fails the block.
set -u
ev=$1; cdl=$2; top=$3; rep=$4
if [ ! -f "$cdl" ]; then echo "no block CDL $cdl" > "$rep"; exit 1; fi
"$ev" rules "$cdl" --top "$top" --clock clk > "$rep" 2>&1
rc=$?
[ $rc -eq 0 ] && exit 0
[ $rc -eq 1 ] || exit 1
row=$("$ev" rules "$cdl" --top "$top" --clock clk --format tsv 2>/dev/null | tail -n +2)
viol=$(printf '%s' "$row" | cut -f5)
# instance name -> subcircuit of the top's X lines (continuations joined)
insts=$(awk -v t="$top" 'toupper($1)==".SUBCKT" && $2==t {on=1; next} on && toupper($1)==".ENDS" {exit}
  on { if ($1=="+") { sub(/^\+/, ""); line=line " " $0 } else { if (line!="") print line; line=$0 } } END { if (line!="") print line }' "$cdl" |
  awk '$1 ~ /^[Xx]/ {print $1, $(NF)}')
ok=1
IFS=';' read -ra finds <<< "$viol"
for f in "${finds[@]}"; do
  rule=${f%%:*}; blocks=${f#*:}
  inst=""; same=1
  IFS='>' read -ra bl <<< "$blocks"
  for b in "${bl[@]}"; do
    for n in ${b//,/ }; do
      i=${n%%/*}; [ "$i" = "$n" ] && { same=0; break; }
      if [ -z "$inst" ]; then inst=$i; elif [ "$inst" != "$i" ]; then same=0; fi
    done
  done
  cell=$(printf '%s\n' "$insts" | awk -v i="$inst" '$1==i {print $2}')
  exp=$( [ -n "$cell" ] && "$(dirname "$0")/rules_expected.sh" "$cell")
  if [ $same -eq 1 ] && [ -n "$cell" ] && [ "${exp%% *}" = FAIL ] && printf '%s' "${exp#* }" | tr ',' '\n' | grep -qx "$rule"; then
    echo "known: $rule in $inst ($cell, expected FAIL ${exp#* } in tests/cases/rules/expected.tsv)" >> "$rep"
  else
    echo "NOT EXPECTED: $rule [$blocks]${cell:+ in $inst ($cell, expected $exp)}" >> "$rep"; ok=0
  fi
done
[ $ok -eq 1 ] && echo "$top: every finding is a known violation of the cell it lies in" >> "$rep"
[ $ok -eq 1 ]
