#!/usr/bin/env bash
# Usage: sim/divider/cases.sh OUTDIR CASE...  — the own cases of the comparisons of sim/divider/bench.py, each a
# folder tests/cases/divider_indep/<case>/ holding
#   cmd     the arguments of bench.py (a compare command; its files named relative to the case folder), and
#   expect  the verdict on its first line: pass (exit 0), fail (exit 1: an item failed) or exit 2 (bad input:
#           nothing judged), then texts that must appear in the output, one a line.
# One result `divider-indep-case <case>` each: pass = the comparison gave that verdict with those texts.
set -u
out=$1; shift
root=$(pwd)
rm -rf "$out"; mkdir -p "$out"
for c in "$@"; do
  d=tests/cases/divider_indep/$c; rep=$out/$c.txt
  if [ ! -f "$d/cmd" ] || [ ! -f "$d/expect" ]; then
    echo "$d: no cmd or expect file" > "$rep"; flow/result.sh divider-indep-case "$c" fail "$rep"; continue
  fi
  read -r -a args < "$d/cmd"
  (cd "$d" && python3 "$root/sim/divider/bench.py" "${args[@]}") > "$rep" 2>&1
  rc=$?
  exp=$(head -1 "$d/expect")
  case "$exp" in pass) want=0 ;; fail) want=1 ;; "exit 2") want=2 ;; *) want="($d/expect: not pass, fail or exit 2)" ;; esac
  ok=1
  [ "$rc" = "$want" ] || { ok=0; echo "case $c: exit $rc, want $want ($exp)" >> "$rep"; }
  while IFS= read -r t; do
    [ -z "$t" ] && continue
    grep -qF -- "$t" "$rep" || { ok=0; echo "case $c: the output lacks: $t" >> "$rep"; }
  done < <(tail -n +2 "$d/expect")
  st=fail; [ $ok = 1 ] && st=pass
  flow/result.sh divider-indep-case "$c" $st "$rep"
  echo "divider-indep case $c ($exp, exit $rc): $st"
done
