#!/usr/bin/env bash
# Stage timing: `stagetime.sh start` resets; `stagetime.sh STAGE CMD...` runs CMD and records its wall time.
set -u
f=build/reports/stage-times.tsv; mkdir -p build/reports
if [ "$1" = start ]; then printf 'stage\tseconds\n' > "$f"; date +%s > build/reports/test-start; exit 0; fi
stage=$1; shift; t0=$(date +%s.%N); "$@"; rc=$?; t1=$(date +%s.%N)
awk -v s="$stage" -v a="$t0" -v b="$t1" 'BEGIN{printf "%s\t%.1f\n", s, b-a}' >> "$f"; exit $rc
