#!/usr/bin/env bash
# Stage timing: `stagetime.sh start` resets; `stagetime.sh STAGE CMD...` runs CMD and records its wall time
# and its start and end in seconds since `make test` began (to see the critical path on few cores);
# `stagetime.sh report` writes reports/ci-times.md from them (make test, before its summary).
set -u
f=build/reports/stage-times.tsv; mkdir -p build/reports
if [ "$1" = start ]; then printf 'stage\tseconds\tstart\tend\n' > "$f"; date +%s > build/reports/test-start; exit 0; fi
if [ "$1" = report ]; then
  [ -f "$f" ] || exit 0
  wall=$(( $(date +%s) - $(cat build/reports/test-start 2>/dev/null || date +%s) ))
  summary=$(bash flow/results.sh 2>/dev/null | tail -1)
  {
    echo "# make test stage times"
    echo
    echo "Last run: $(date -u '+%Y-%m-%d %H:%M') UTC on $(nproc) cores; wall time $wall s ($((wall / 60)) min); $summary."
    echo "Stages run in parallel (make -j), so their sum exceeds the wall time; start/end in seconds since the run began. Slowest 25:"
    echo
    echo "| stage | seconds | start s | end s |"
    echo "|---|---:|---:|---:|"
    tail -n +2 "$f" | sort -t$'\t' -k2 -g -r | head -25 | awk -F'\t' '{printf "| %s | %s | %s | %s |\n", $1, $2, $3, $4}'
    echo
    echo "Sum of all $(($(wc -l < "$f") - 1)) stages: $(awk -F'\t' 'NR>1{s+=$2} END{printf "%.0f", s}' "$f") s."
  } > reports/ci-times.md
  sort -t$'\t' -k2 -g -r "$f" | head -15 | column -t -s $'\t'
  echo "wall time: $wall s on $(nproc) cores (reports/ci-times.md)"
  exit 0
fi
stage=$1; shift; t0=$(date +%s.%N); "$@"; rc=$?; t1=$(date +%s.%N)
z=$(cat build/reports/test-start 2>/dev/null || echo "$t0")
awk -v s="$stage" -v a="$t0" -v b="$t1" -v z="$z" 'BEGIN{printf "%s\t%.1f\t%.0f\t%.0f\n", s, b-a, a-z, b-z}' >> "$f"; exit $rc
