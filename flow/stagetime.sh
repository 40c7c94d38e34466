#!/usr/bin/env bash
# Stage accounting of `make test`: `stagetime.sh start` resets; `stagetime.sh STAGE CMD...` runs CMD and
# records its wall seconds, the CPU seconds (user + system) of every process it ran (bash `times`: the
# children it waited for, theirs included), its start and end in seconds since `make test` began (the
# critical path on few cores), and the ngspice runs of the stage with their accepted transient time points:
# each runner appends "deck<TAB>accepted points" to $EVF_SIMLOG (build/reports/sims/<stage>.tsv, emptied
# here first). `stagetime.sh report` writes reports/ci-times.md (flow/stagereport.py; make test, before its
# summary).
set -u
f=build/reports/stage-times.tsv; mkdir -p build/reports/sims
if [ "$1" = start ]; then
  printf 'stage\tseconds\tstart\tend\tcpu\tsims\tpoints\n' > "$f"; date +%s > build/reports/test-start
  rm -f build/reports/sims/*.tsv; exit 0
fi
if [ "$1" = report ]; then
  [ -f "$f" ] || exit 0
  wall=$(( $(date +%s) - $(cat build/reports/test-start 2>/dev/null || date +%s) ))
  exec python3 flow/stagereport.py --times "$f" --wall "$wall" --summary "$(bash flow/results.sh 2>/dev/null | tail -1)" \
    --out reports/ci-times.md
fi
stage=$1; shift
export EVF_SIMLOG=build/reports/sims/$(printf '%s' "$stage" | tr -c 'A-Za-z0-9_.+-' '_').tsv
: > "$EVF_SIMLOG"; EVF_SIMLOG=$(realpath "$EVF_SIMLOG")
t0=$(date +%s.%N); "$@"; rc=$?; t1=$(date +%s.%N)
# the second line of `times`: user and system time of the children, as "XmY.YYYs XmY.YYYs"
# (written to a file: `times` in a pipe or $(...) would run in a subshell, whose children are not these)
times > "$EVF_SIMLOG.times"
cpu=$(tail -1 "$EVF_SIMLOG.times" | awk '{s = 0; for (i = 1; i <= 2; i++) {split($i, a, "m"); s += a[1] * 60 + a[2]} printf "%.1f", s}')
rm -f "$EVF_SIMLOG.times"
z=$(cat build/reports/test-start 2>/dev/null || echo "$t0")
awk -F'\t' -v s="$stage" -v a="$t0" -v b="$t1" -v z="$z" -v c="$cpu" \
  '{n++; p += $2} END {printf "%s\t%.1f\t%.0f\t%.0f\t%s\t%d\t%d\n", s, b-a, a-z, b-z, c, n, p}' "$EVF_SIMLOG" >> "$f"
exit $rc
