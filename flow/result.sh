#!/usr/bin/env bash
# Usage: flow/result.sh CHECK ITEM pass|fail REPORT  — records one check result for flow/results.sh.
set -u
mkdir -p build/results/"$1"
printf '%s\t%s\t%s\t%s\n' "$3" "$1" "$2" "$4" > "build/results/$1/$2.res"
