#!/usr/bin/env bash
# Usage: flow/liberty/in_lib.sh in|out LIB CELL...  — prints the CELLs that LIB holds a cell group of (in)
# or does not (out), space separated. The checks that walk every cell use it to tell a cell the file
# leaves out (withdrawn and not working at some corner, which flow/dont_use.sh must confirm) from one
# they time.
set -u
want=$1 lib=$2; shift 2
[ -f "$lib" ] || { echo "in_lib.sh: no Liberty file $lib" >&2; exit 2; }
res=""
for c in "$@"; do
  if grep -qE "^ *cell *\\( *\"?$c\"? *\\)" "$lib"; then has=in; else has=out; fi
  [ "$has" = "$want" ] && res="$res $c"
done
echo "${res# }"
