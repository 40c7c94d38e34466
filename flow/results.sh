#!/usr/bin/env bash
# Collects every check's result lines (build/results/**/*.res: "pass|fail<TAB>check<TAB>item<TAB>report")
# and prints failures with the report to open, then the closing line "N passed, M failed".
set -u
dir=${1:-build/results}
mapfile -t files < <(find "$dir" -name '*.res' 2>/dev/null | sort)
pass=0; fail=0
for f in "${files[@]}"; do
  while IFS=$'\t' read -r st check item report; do
    [ -z "$st" ] && continue
    if [ "$st" = pass ]; then pass=$((pass+1)); else fail=$((fail+1)); printf 'FAILED  %-14s %-28s see %s\n' "$check" "$item" "$report"; fi
  done < "$f"
done
[ -f build/reports/stage-times.tsv ] && column -t -s $'\t' build/reports/stage-times.tsv
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ] && [ "$pass" -gt 0 ]
