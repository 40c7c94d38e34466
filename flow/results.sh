#!/usr/bin/env bash
# Usage: flow/results.sh [DIR]  — the gate's verdict over DIR (default build/results).
# DIR/expected.tsv (check<TAB>item, written by `make test` before any check runs, from the same make
# variables the checks iterate over) lists every result the gate expects; each check writes
# DIR/<check>/<item>.res ("pass|fail<TAB>check<TAB>item<TAB>report", flow/result.sh). An expected item
# without a result (its check crashed, or never ran) fails as "no result"; a result nobody expected fails as
# "unexpected" (the list and the checks have drifted apart). Prints the failures with the report to open,
# the damaged copies by name (the flop mapping check's planted copies and the DRC cases under the rule among
# them), the figures not yet met (reports/open.tsv), then "N passed, M failed".
set -u
dir=${1:-build/results}
declare -A st rep
pass=0; fail=0
failed() { fail=$((fail+1)); printf 'FAILED  %-18s %-34s %s\n' "$1" "$2" "$3"; }
if [ ! -f "$dir/expected.tsv" ]; then
  failed gate expected-list "no result: $dir/expected.tsv is missing (make test writes it first)"
fi
while IFS= read -r f; do
  while IFS=$'\t' read -r s check item report; do
    [ -z "$s" ] && continue
    st["$check"$'\t'"$item"]=$s; rep["$check"$'\t'"$item"]=$report
  done < "$f"
done < <(find "$dir" -name '*.res' 2>/dev/null | sort)
declare -A want
if [ -f "$dir/expected.tsv" ]; then
  while IFS=$'\t' read -r check item; do
    [ -z "$check" ] && continue
    k="$check"$'\t'"$item"; want[$k]=1
    case "${st[$k]:-none}" in
      pass) pass=$((pass+1)) ;;
      fail) failed "$check" "$item" "see ${rep[$k]}" ;;
      *) failed "$check" "$item" "no result: the check crashed or did not run before writing it" ;;
    esac
  done < "$dir/expected.tsv"
fi
for k in "${!st[@]}"; do
  [ -n "${want[$k]:-}" ] && continue
  failed "${k%%$'\t'*}" "${k#*$'\t'}" "unexpected: a result not in $dir/expected.tsv (${st[$k]}, see ${rep[$k]})"
done
# Damaged copies, by name: each must have been caught by its real check.
if [ -f "$dir/expected.tsv" ]; then
  while IFS=$'\t' read -r check item; do
    [ "$check" = damage ] || [[ "$item" == *-dck-rejected ]] || [[ "$check/$item" == designs-map/planted-* ]] \
      || [[ "$check/$item" == drc-case/*-under ]] || continue
    k="$check"$'\t'"$item"
    case "${st[$k]:-none}" in pass) v=caught ;; fail) v='NOT CAUGHT' ;; *) v='NO RESULT' ;; esac
    printf 'damaged copy %-40s %s\n' "$item" "$v"
  done < "$dir/expected.tsv"
fi
bash flow/open.sh print
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ] && [ "$pass" -gt 0 ]
