#!/usr/bin/env bash
# Usage: flow/result.sh CHECK ITEM pass|fail REPORT  — records one check result for flow/results.sh, in
# build/results/CHECK/ITEM.res (or under $EVF_RESULTS: the gate's own cases write into a folder of theirs).
# The item must be in the expected list `make test` writes first (build/results/expected.tsv).
set -u
d=${EVF_RESULTS:-build/results}/$1
mkdir -p "$d"
printf '%s\t%s\t%s\t%s\n' "$3" "$1" "$2" "$4" > "$d/$2.res"
