#!/usr/bin/env bash
# Usage: flow/open.sh print|count [FILE]  — the one list of figures the project states but has not met
# (default reports/open.tsv; columns figure, target, measured, why, issue). `print` shows it (make test,
# before its summary line); `count` prints the number of rows. A malformed file (wrong header, a row without
# its five fields or with an empty one) is an error naming the file and line, for both.
set -u
what=$1; f=${2:-reports/open.tsv}
[ -f "$f" ] || { echo "open.sh: $f: no such file" >&2; exit 2; }
awk -F'\t' -v f="$f" -v what="$what" '
  NR == 1 { if ($0 != "figure\ttarget\tmeasured\twhy\tissue") { printf "open.sh: %s:1: header is not figure<TAB>target<TAB>measured<TAB>why<TAB>issue\n", f > "/dev/stderr"; bad = 1; exit } next }
  /^$/ { next }
  { if (NF != 5) { printf "open.sh: %s:%d: %d fields, expected 5\n", f, NR, NF > "/dev/stderr"; bad = 1; exit }
    for (i = 1; i <= 5; i++) if ($i == "") { printf "open.sh: %s:%d: field %d is empty\n", f, NR, i > "/dev/stderr"; bad = 1; exit }
    n++; row[n] = sprintf("  %-58s %-28s issue %s", $1, $3, $5) }
  END {
    if (bad) exit 2
    if (what == "count") { print n + 0; exit }
    printf "Figures not yet met: %d (%s: target and why of each)\n", n, f
    for (i = 1; i <= n; i++) print row[i]
  }' "$f"
