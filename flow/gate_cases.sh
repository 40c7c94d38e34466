#!/usr/bin/env bash
# Usage: flow/gate_cases.sh OUTDIR  — the gate's own cases, each just inside or just past a limit of the gate
# itself; one result `gate <case>` each (pass = the gate behaved as the case expects):
#   results-crash          an expected check that crashes before writing its result: counted failed, named
#                          "no result", the summary not green
#   results-one-file       a folder with one passing result of two expected: "1 passed, 1 failed", not green
#   results-no-list        results without the expected list: not green
#   results-unexpected     a result the list does not hold: failed, named "unexpected"
#   results-complete       every expected result present and passing: green (the other side)
#   open-complete          the open-list check on reports whose every gap has its row: passes
#   open-missing           a gap without its row: fails        open-stale   a row that is no gap: fails
#   release-refused        `make release` with a one-row open list: refused for the list
#   release-not-for-list   with an empty list: not refused for the list (it may be for a dirty tree)
#   make-nokit             `make PDK=nokit`: stops with an error naming PDK=nokit and ihp-sg13g2
#   make-no-kit-root       `make PDK_ROOT=<missing>`: stops naming the missing kit folder
set -u
out=$1
rm -rf "$out"; mkdir -p "$out"
C=tests/cases/open
record() {  # case ok(0/1) report
  local st=fail; [ "$2" = 0 ] && st=pass
  flow/result.sh gate "$1" $st "$3"; echo "gate $1: $st"
}
# a results folder: expected items "check item" lines in $2; then runs the gate on it
mkres() { mkdir -p "$out/$1"; printf '%s\n' "$2" | tr ' ' '\t' > "$out/$1/expected.tsv"; }
gate_on() { bash flow/results.sh "$out/$1" > "$out/$1.txt" 2>&1; echo $? >> "$out/$1.txt"; }
has() { grep -q -- "$2" "$out/$1.txt"; }
green() { [ "$(tail -1 "$out/$1.txt")" = 0 ]; }

mkres crash $'demo ok-item\ndemo crash-item\ndemo fail-item'
EVF_RESULTS=$out/crash flow/result.sh demo ok-item pass none
EVF_RESULTS=$out/crash flow/result.sh demo fail-item fail none
# the check: a Python step that raises before its result line is written
EVF_RESULTS=$out/crash bash -c 'python3 -c "raise SystemExit(\"check crashed\")" && flow/result.sh demo crash-item pass none' 2> /dev/null
gate_on crash
! green crash && has crash 'crash-item.*no result' && has crash '^1 passed, 2 failed'; record results-crash $? "$out/crash.txt"

mkres one $'demo a\ndemo b'; EVF_RESULTS=$out/one flow/result.sh demo a pass none; gate_on one
! green one && has one '^1 passed, 1 failed'; record results-one-file $? "$out/one.txt"

mkdir -p "$out/nolist"; EVF_RESULTS=$out/nolist flow/result.sh demo a pass none; gate_on nolist
! green nolist && has nolist 'expected-list'; record results-no-list $? "$out/nolist.txt"

mkres unexp 'demo a'; EVF_RESULTS=$out/unexp flow/result.sh demo a pass none; EVF_RESULTS=$out/unexp flow/result.sh demo z pass none
gate_on unexp
! green unexp && has unexp 'demo  *z  *unexpected'; record results-unexpected $? "$out/unexp.txt"

mkres full $'demo a\ndemo b'; for i in a b; do EVF_RESULTS=$out/full flow/result.sh demo $i pass none; done; gate_on full
green full && has full '^2 passed, 0 failed'; record results-complete $? "$out/full.txt"

for o in complete missing stale; do
  python3 flow/open_check.py --open $C/$o.tsv --datasheet $C/datasheet.md --sweep $C/sweep.md \
    --demonstrators $C/demonstrators.md > "$out/open-$o.txt" 2>&1
  rc=$?; if [ $o = complete ]; then [ $rc = 0 ]; else [ $rc = 1 ]; fi; record open-$o $? "$out/open-$o.txt"
done

bash flow/release.sh --dry-run 0.0.0 $C/one-row.tsv > "$out/release-one.txt" 2>&1
[ $? = 1 ] && grep -q "refused: $C/one-row.tsv holds 1 figure" "$out/release-one.txt"; record release-refused $? "$out/release-one.txt"
bash flow/release.sh --dry-run 0.0.0 $C/empty.tsv > "$out/release-empty.txt" 2>&1
! grep -q "holds .* figure" "$out/release-empty.txt" && ! grep -q malformed "$out/release-empty.txt"
record release-not-for-list $? "$out/release-empty.txt"

make -n --no-print-directory PDK=nokit cells > "$out/make-nokit.txt" 2>&1
[ $? != 0 ] && grep -q 'PDK=nokit: .*ihp-sg13g2 only' "$out/make-nokit.txt"; record make-nokit $? "$out/make-nokit.txt"
make -n --no-print-directory PDK_ROOT="$out/no-such-kit" cells > "$out/make-nokitroot.txt" 2>&1
[ $? != 0 ] && grep -q "no kit at $out/no-such-kit/ihp-sg13g2" "$out/make-nokitroot.txt"; record make-no-kit-root $? "$out/make-nokitroot.txt"
