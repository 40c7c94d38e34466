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
# Damaged copies, by name: each must have been caught by its real check.
for f in "${files[@]}"; do
  while IFS=$'\t' read -r st check item report; do
    [ "$check" = damage ] || [[ "$item" == *-dck-rejected ]] || continue
    printf 'damaged copy %-40s %s\n' "$item" "$([ "$st" = pass ] && echo caught || echo 'NOT CAUGHT')"
  done < "$f"
done
if [ -f build/reports/stage-times.tsv ]; then
  wall=$(( $(date +%s) - $(cat build/reports/test-start 2>/dev/null || date +%s) ))
  {
    echo "# make test stage times"
    echo
    echo "Last run: $(date -u '+%Y-%m-%d %H:%M') UTC on $(nproc) cores; wall time $wall s ($((wall / 60)) min); $pass passed, $fail failed."
    echo "Stages run in parallel (make -j), so their sum exceeds the wall time; start/end in seconds since the run began. Slowest 25:"
    echo
    echo "| stage | seconds | start s | end s |"
    echo "|---|---:|---:|---:|"
    tail -n +2 build/reports/stage-times.tsv | sort -t$'\t' -k2 -g -r | head -25 | awk -F'\t' '{printf "| %s | %s | %s | %s |\n", $1, $2, $3, $4}'
    echo
    echo "Sum of all $(($(wc -l < build/reports/stage-times.tsv) - 1)) stages: $(awk -F'\t' 'NR>1{s+=$2} END{printf "%.0f", s}' build/reports/stage-times.tsv) s."
  } > reports/ci-times.md
  sort -t$'\t' -k2 -g -r build/reports/stage-times.tsv | head -15 | column -t -s $'\t'
  echo "wall time: $wall s on $(nproc) cores (reports/ci-times.md)"
fi
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ] && [ "$pass" -gt 0 ]
