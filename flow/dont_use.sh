#!/usr/bin/env bash
# Usage: flow/dont_use.sh CELL [LIB...] — exit 0 when CELL is listed in views/lib/dont_use.tsv (prints the
# reason) and, for every LIB given, that Liberty's cell group of CELL carries `dont_use : true`.
set -u
cell=$1; shift
reason=""
while IFS=$'\t' read -r glob why; do
  case "$glob" in \#*|"") continue;; esac
  # shellcheck disable=SC2254
  case "$cell" in $glob) reason=$why; break;; esac
done < "$(dirname "$0")/../views/lib/dont_use.tsv"
[ -n "$reason" ] || { echo "$cell: not in views/lib/dont_use.tsv"; exit 1; }
echo "$cell: dont_use ($reason)"
for lib in "$@"; do
  awk -v c="$cell" '$0 ~ "^ *cell *\\( *\"?" c "\"? *\\)" {on=1; next} on && /^ *cell *\(/ {exit} on && /dont_use *: *true/ {f=1; exit} END {exit !f}' "$lib" \
    || { echo "$cell: no dont_use : true in $lib"; exit 1; }
done
exit 0
