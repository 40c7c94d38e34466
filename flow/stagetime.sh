#!/usr/bin/env bash
# Stage timing: `stagetime.sh start` resets; `stagetime.sh STAGE CMD...` runs CMD and records its wall time
# and its start and end in seconds since `make test` began (to see the critical path on few cores).
set -u
f=build/reports/stage-times.tsv; mkdir -p build/reports
if [ "$1" = start ]; then printf 'stage\tseconds\tstart\tend\n' > "$f"; date +%s > build/reports/test-start; exit 0; fi
stage=$1; shift; t0=$(date +%s.%N); "$@"; rc=$?; t1=$(date +%s.%N)
z=$(cat build/reports/test-start 2>/dev/null || echo "$t0")
awk -v s="$stage" -v a="$t0" -v b="$t1" -v z="$z" 'BEGIN{printf "%s\t%.1f\t%.0f\t%.0f\n", s, b-a, a-z, b-z}' >> "$f"; exit $rc
