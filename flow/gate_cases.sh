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
#   open-scope-missing     a scope item with no passing result and no row (the rest right): fails, named
#   open-scope-stale       a row for a scope item that passes (the rest right): fails, named
#   open-scope-one-proof-fails   one of an item's two proving results fails, no row: fails
#   open-scope-not-built   a row for an item with no result at all that does not say "not built": fails
#   open-cell-not-in-scope a CDL cell the scope does not name: fails
#   open-scope-kind-unknown  a scope cell of a kind without proofs (scope.proof.<kind>): the check stops
#                          (exit 2) naming the file and line of that kind
#   open-gate-time-over    a 2-core gate run 1 s over limit.gate_wall_2core_s, no row: fails, named;
#                          open-gate-time-at  at the limit, no row: passes; open-gate-time-stale  at the
#                          limit with the row: fails (stale); open-gate-time-other-cores  a 4-core run, no
#                          row: fails (only a 2-core run meets it)
#   spec-typed-const       a corner supply typed as a Rust constant: found by the spec check
#   spec-comment-only      the same facts in comments only: not found (the other side)
#   spec-typed-python      a bench ramp typed as a Python constant: found
#   spec-typed-sdc         a hand-written SDC constraint: found
#   spec-malformed         a malformed specification: the reader stops naming the file and line
#   spec-modes-sdc         a block with two modes (tests/cases/spec/modes.toml): each mode's signoff SDC carries
#                          that mode's edges, the ORFS SDC the build mode's (the clock CTS takes, before_cts;
#                          the other in the derived SDC alone), the period read from period_from (500 ps:
#                          0.5 ns); a mode the block does not have, or a mode for a block without modes:
#                          refused, named
#   spec-modes-edges-missing   a generated clock without edges for one of the modes: stops naming file and line
#   spec-modes-build-unknown   a build_mode that is not one of the modes: stops naming file and line
#   spec-period-from-bad   period_from naming a key that is not a time (no _ps/_ns): stops naming file and line
#   spec-tcl               the specification's Tcl array file sources in tclsh, a key with a space (a budget's
#                          stage name) read back
#   release-refused        `make release` with a one-row open list: refused for the list
#   release-not-for-list   with an empty list: not refused for the list (it may be for a dirty tree)
#   make-nokit             `make PDK=nokit`: stops with an error naming PDK=nokit and ihp-sg13g2
#   make-no-kit-root       `make PDK_ROOT=<missing>`: stops naming the missing kit folder
#   budget-at-limit        every stage exactly at its ngspice-run and accepted-point budget: passes (the other
#                          side); budget-run-over  one stage one run over, the rest at their limits: only that
#                          stage fails; budget-point-over  one stage of a pattern one accepted point over: only
#                          that budget fails; budget-not-run  a budgeted stage without a row: fails;
#                          budget-unbudgeted  a stage that ran ngspice without a budget: fails, named;
#                          budget-outside  an ngspice run outside every stage: fails; budget-malformed  a
#                          budget without its point count: stops naming the file (tests/cases/budget/)
#   damage-outside-build   flow/liberty/damage_lib.py writing its copy outside a build/ folder: refused
#   damage-not-smaller     setup-min with a value above the entry: refused (not a damage), nothing written
#   damage-wrong-option    an option the damage does not read (--with for table-min): refused, named
#   damage-not-an-index    --at with a transition that is not an index of the table: refused, the indices named
#   damage-equal-entries   swap-slew of two equal entries: refused (changes nothing)
#   damage-catch-corners   swap-slew with its default corners: written, and the items that catch it are the
#                          two table corners (the other side; tests/cases/statran/tables.lib)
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

# the open-list check on the case reports and the case scope (tests/cases/open/scope.toml): results proving
# the built flop, block and corner; the flop of the next release has none
okres=$out/open-results
for r in layout/evf_demo_1 postlayout/evf_demo_1-tt designs/flow_demo_evf_demo_1 liberty-check/read-typ_demo; do
  EVF_RESULTS=$okres flow/result.sh "${r%%/*}" "${r#*/}" pass none
done
open_check() {  # case rows results cdl-dir
  python3 flow/open_check.py --open "$2" --datasheet $C/datasheet.md --sweep $C/sweep.md \
    --demonstrators $C/demonstrators.md --spec $C/scope.toml --results "$3" --cdl-dir "$4" > "$out/open-$1.txt" 2>&1
}
for o in complete missing stale; do
  open_check $o $C/$o.tsv $okres $C/cdl
  rc=$?; if [ $o = complete ]; then [ $rc = 0 ]; else [ $rc = 1 ]; fi; record open-$o $? "$out/open-$o.txt"
done
# one scope item without result and row (the rest of the list right), a row for an item that passes
open_check scope-missing $C/scope-missing.tsv $okres $C/cdl
[ $? = 1 ] && has open-scope-missing "scope item 'cell evf_next_1' has no passing result and no row" \
  && [ "$(grep -vc 'gaps in the reports' "$out/open-scope-missing.txt")" = 1 ]; record open-scope-missing $? "$out/open-scope-missing.txt"
open_check scope-stale $C/scope-stale.tsv $okres $C/cdl
[ $? = 1 ] && has open-scope-stale "scope item 'cell evf_demo_1' passes every result that proves it" \
  && [ "$(grep -vc 'gaps in the reports' "$out/open-scope-stale.txt")" = 1 ]; record open-scope-stale $? "$out/open-scope-stale.txt"
# one of the built flop's two proofs fails (the other passes): it is no longer proven and has no row
cp -r $okres "$out/open-results-one-fails"; EVF_RESULTS=$out/open-results-one-fails flow/result.sh postlayout evf_demo_1-tt fail none
open_check scope-one-proof-fails $C/complete.tsv "$out/open-results-one-fails" $C/cdl
[ $? = 1 ] && has open-scope-one-proof-fails "scope item 'cell evf_demo_1' has no passing result and no row"
record open-scope-one-proof-fails $? "$out/open-scope-one-proof-fails.txt"
# an item with no result at all whose row does not say "not built"
open_check scope-not-built $C/scope-not-built.tsv $okres $C/cdl
[ $? = 1 ] && has open-scope-not-built "'cell evf_next_1' has no result at all: measured must say 'not built'"
record open-scope-not-built $? "$out/open-scope-not-built.txt"
# the gate's wall time (reports/ci-times.md) against limit.gate_wall_2core_s
gate_time() {  # case rows ci-times
  python3 flow/open_check.py --open "$2" --datasheet $C/datasheet.md --sweep $C/sweep.md --demonstrators $C/demonstrators.md \
    --spec $C/scope.toml --results $okres --cdl-dir $C/cdl --ci-times "$3" > "$out/open-$1.txt" 2>&1
}
gate_time gate-time-over $C/complete.tsv $C/ci-times/over.md
[ $? = 1 ] && has open-gate-time-over "gap not in $C/complete.tsv: make test wall time on 2 cores"; record open-gate-time-over $? "$out/open-gate-time-over.txt"
gate_time gate-time-at $C/complete.tsv $C/ci-times/at.md; record open-gate-time-at $? "$out/open-gate-time-at.txt"
gate_time gate-time-stale $C/gate-time-row.tsv $C/ci-times/at.md
[ $? = 1 ] && has open-gate-time-stale "'make test wall time on 2 cores' is no longer a gap"; record open-gate-time-stale $? "$out/open-gate-time-stale.txt"
gate_time gate-time-other-cores $C/complete.tsv $C/ci-times/four-cores.md
[ $? = 1 ] && has open-gate-time-other-cores "make test wall time on 2 cores"; record open-gate-time-other-cores $? "$out/open-gate-time-other-cores.txt"
# a cell with a CDL file that the scope does not name
mkdir -p "$out/cdl-stray"; cp $C/cdl/*.cdl "$out/cdl-stray/"; printf '.SUBCKT evf_stray_1 A Y VDD VSS\n.ENDS\n' > "$out/cdl-stray/evf_stray_1.cdl"
open_check cell-not-in-scope $C/complete.tsv $okres "$out/cdl-stray"
[ $? = 1 ] && has open-cell-not-in-scope "cell evf_stray_1 is not in the scope"; record open-cell-not-in-scope $? "$out/open-cell-not-in-scope.txt"
# a divider's highest input frequency against the kit-cell divider below its target (datasheet) is a gap: the
# list without its row fails, naming it; the same line with the target met is none
for v in "not met" met; do
  { cat $C/datasheet.md; printf '\n## evf_demodiv_1\n\nHighest input frequency at tt against the kit-cell divider: **1.18x** (target 1.5x: %s).\n' "$v"; } \
    > "$out/datasheet-divider-${v// /-}.md"
  python3 flow/open_check.py --open $C/complete.tsv --datasheet "$out/datasheet-divider-${v// /-}.md" --sweep $C/sweep.md \
    --demonstrators $C/demonstrators.md --spec $C/scope.toml --results $okres --cdl-dir $C/cdl > "$out/open-divider-${v// /-}.txt" 2>&1
  echo "rc $?" >> "$out/open-divider-${v// /-}.txt"
done
cat "$out/open-divider-not-met.txt" "$out/open-divider-met.txt" > "$out/open-divider-target.txt"
has open-divider-not-met "gap not in $C/complete.tsv: evf_demodiv_1 highest input frequency at tt against the kit-cell divider" \
  && has open-divider-not-met '^rc 1$' && has open-divider-met '^rc 0$'; record open-divider-target $? "$out/open-divider-target.txt"
# a cell kind the scope gives no proofs (a typing error, or a kind added without its proofs): never read as
# "the cell proofs alone"
sed 's/^kind = "flop"$/kind = "flip-flop"/' $C/scope.toml > "$out/scope-kind.toml"
line=$(grep -n -m1 '^kind = "flip-flop"$' "$out/scope-kind.toml" | cut -d: -f1)
python3 flow/open_check.py --open $C/complete.tsv --datasheet $C/datasheet.md --sweep $C/sweep.md \
  --demonstrators $C/demonstrators.md --spec "$out/scope-kind.toml" --results $okres --cdl-dir $C/cdl > "$out/open-scope-kind-unknown.txt" 2>&1
[ $? = 2 ] && [ -n "$line" ] && has open-scope-kind-unknown "scope-kind.toml:$line: scope.cells demo: kind 'flip-flop' has no proofs"
record open-scope-kind-unknown $? "$out/open-scope-kind-unknown.txt"

# the specification check on its own cases (tests/cases/spec): a corner supply typed as a Rust constant, a
# bench ramp as a Python one, a hand-written SDC must be found; the same facts in comments only must not;
# a malformed specification stops the reader naming the file and line
S=tests/cases/spec
spec_on() { python3 flow/spec_check.py "$S/$2" > "$out/$1.txt" 2>&1; }
spec_on spec-typed-const typed.rs; [ $? = 1 ] && has spec-typed-const "typed.rs:2: VDD_SLOW = [0-9.]*: the value of corner.ss.vdd_v"
record spec-typed-const $? "$out/spec-typed-const.txt"
spec_on spec-comment-only commented.rs; [ $? = 0 ] && has spec-comment-only "1 files, .* 0 found"; record spec-comment-only $? "$out/spec-comment-only.txt"
spec_on spec-typed-python typed.py; [ $? = 1 ] && has spec-typed-python "typed.py:2: EDGE = 40e-12: the value of bench.char.ramp_ps"
record spec-typed-python $? "$out/spec-typed-python.txt"
spec_on spec-typed-sdc block.sdc; [ $? = 1 ] && has spec-typed-sdc "block.sdc:2: .*SDC constraint"; record spec-typed-sdc $? "$out/spec-typed-sdc.txt"
EVF_SPEC=$S/malformed.toml python3 flow/spec.py get supply.vdd_v > "$out/spec-malformed.txt" 2>&1
[ $? = 1 ] && has spec-malformed "^$S/malformed.toml: .*(at line 3, column"; record spec-malformed $? "$out/spec-malformed.txt"

# the block constraints of a block with modes (tests/cases/spec/modes.toml) and its damaged variants
M=$S/modes.toml
msdc() {  # case out-name args...: spec.py sdc demo on $M (or $MV) into $out/<out-name>.sdc, its messages in the case's file
  local c=$1 o=$2; shift 2
  EVF_SPEC=${MV:-$M} python3 flow/spec.py sdc demo "$out/$o.sdc" "$@" >> "$out/$c.txt" 2>&1
}
: > "$out/spec-modes-sdc.txt"
msdc spec-modes-sdc m0 --signoff --mode m0 && msdc spec-modes-sdc m1 --signoff --mode m1 && msdc spec-modes-sdc orfs \
  && msdc spec-modes-sdc derived --derived && cat "$out"/{m0,m1,orfs,derived}.sdc >> "$out/spec-modes-sdc.txt" \
  && grep -qx 'create_generated_clock -name half -source \[get_ports clk\] -edges {1 5 9} \[get_pins u_div/Q\]' "$out/m0.sdc" \
  && grep -qx 'create_generated_clock -name half -source \[get_ports clk\] -edges {1 5 11} \[get_pins u_div/Q\]' "$out/m1.sdc" \
  && grep -qx 'create_generated_clock -name quarter -source \[get_pins u_div/Q\] -master_clock half -edges {3 5 7} \[get_pins u_cnt/Q\]' "$out/m1.sdc" \
  && grep -qx 'set clk_period 0.5' "$out/m1.sdc" && grep -qx 'set clk_period 0.5' "$out/orfs.sdc" \
  && [ "$(grep -c generated "$out/m1.sdc")" = 2 ] && [ "$(grep -c generated "$out/orfs.sdc")" = 1 ] \
  && grep -q -- '-name half .*-edges {1 5 9}' "$out/orfs.sdc" && ! grep -q -- '-name half' "$out/derived.sdc" \
  && grep -q -- '-name quarter .*-edges {3 5 7}' "$out/derived.sdc" && ! msdc spec-modes-sdc m2 --signoff --mode m2 \
  && has spec-modes-sdc 'block.demo has no mode m2 (modes: m0, m1)' && ! [ -e "$out/m2.sdc" ] \
  && ! EVF_SPEC=$M python3 flow/spec.py sdc demo "$out/x.sdc" --signoff --mode m0 --mode m1 >> "$out/spec-modes-sdc.txt" 2>&1 \
  && ! python3 flow/spec.py sdc prbs7 "$out/p.sdc" --signoff --mode m0 >> "$out/spec-modes-sdc.txt" 2>&1 \
  && has spec-modes-sdc 'block.prbs7 has no mode m0 (it has no modes)'
record spec-modes-sdc $? "$out/spec-modes-sdc.txt"
mvariant() {  # case sed-expression: a copy of modes.toml edited, the line of the edit, the reader on it
  local c=$1
  MV=$out/$c.toml; sed "$2" $M > "$MV"; : > "$out/$c.txt"
  ! cmp -s $M "$MV" && ! msdc $c $c --signoff --mode m0; local rc=$?; unset MV; return $rc
}
mvariant spec-modes-edges-missing 's/^edges = { m0 = \[1, 5, 9\], m1 = \[1, 5, 11\] }$/edges = { m0 = [1, 5, 9] }/' \
  && has spec-modes-edges-missing "^$out/spec-modes-edges-missing.toml:$(grep -n -m1 '^edges = {' $M | cut -d: -f1): block.demo: generated clock half: edges for m0, modes m0, m1" \
  && ! [ -e "$out/spec-modes-edges-missing.sdc" ]
record spec-modes-edges-missing $? "$out/spec-modes-edges-missing.txt"
mvariant spec-modes-build-unknown 's/^build_mode = "m0"$/build_mode = "m2"/' \
  && has spec-modes-build-unknown "^$out/spec-modes-build-unknown.toml:$(grep -n -m1 '^build_mode' $M | cut -d: -f1): block.demo.build_mode = 'm2': not one of its modes (m0, m1)"
record spec-modes-build-unknown $? "$out/spec-modes-build-unknown.txt"
mvariant spec-period-from-bad 's/^period_from = .*$/period_from = "bench.demo.ratio"/' \
  && has spec-period-from-bad "^$out/spec-period-from-bad.toml:$(grep -n -m1 '^period_from' $M | cut -d: -f1): block.demo.period_from = 'bench.demo.ratio': not a key of a positive time in ps or ns"
record spec-period-from-bad $? "$out/spec-period-from-bad.txt"

bash flow/release.sh --dry-run 0.0.0 $C/one-row.tsv > "$out/release-one.txt" 2>&1
[ $? = 1 ] && grep -q "refused: $C/one-row.tsv holds 1 figure" "$out/release-one.txt"; record release-refused $? "$out/release-one.txt"
bash flow/release.sh --dry-run 0.0.0 $C/empty.tsv > "$out/release-empty.txt" 2>&1
! grep -q "holds .* figure" "$out/release-empty.txt" && ! grep -q malformed "$out/release-empty.txt"
record release-not-for-list $? "$out/release-empty.txt"

make -n --no-print-directory PDK=nokit cells > "$out/make-nokit.txt" 2>&1
[ $? != 0 ] && grep -q 'PDK=nokit: .*ihp-sg13g2 only' "$out/make-nokit.txt"; record make-nokit $? "$out/make-nokit.txt"
make -n --no-print-directory PDK_ROOT="$out/no-such-kit" cells > "$out/make-nokitroot.txt" 2>&1
[ $? != 0 ] && grep -q "no kit at $out/no-such-kit/ihp-sg13g2" "$out/make-nokitroot.txt"; record make-no-kit-root $? "$out/make-nokitroot.txt"

python3 flow/spec.py tcl "$out/spec.tcl" > "$out/spec-tcl.txt" 2>&1 && \
  printf 'source {%s}\nputs "vdd $::evf_spec(supply.vdd_v) dom [set {::evf_spec(budget.stage.damage dominance.sims)}]"\n' "$out/spec.tcl" \
  | tclsh >> "$out/spec-tcl.txt" 2>&1 && has spec-tcl '^vdd 1.2 dom [0-9]'; record spec-tcl $? "$out/spec-tcl.txt"

B=tests/cases/budget
budget_on() { python3 flow/budget.py --spec $B/${2:-spec.toml} --times $B/$1/stage-times.tsv > "$out/budget-$1.txt" 2>&1; echo $? >> "$out/budget-$1.txt"; }
bline() { grep -q "^$2"$'\t'"$3"$'\t' "$out/budget-$1.txt"; }
brc() { [ "$(tail -1 "$out/budget-$1.txt")" = "$2" ]; }
budget_on at-limit; brc at-limit 0 && bline at-limit regen-x pass && bline at-limit bench-all pass && bline at-limit unbudgeted pass
record budget-at-limit $? "$out/budget-at-limit.txt"
budget_on run-over; brc run-over 1 && bline run-over regen-x fail && bline run-over bench-all pass && bline run-over unbudgeted pass
record budget-run-over $? "$out/budget-run-over.txt"
budget_on point-over; brc point-over 1 && bline point-over regen-x pass && bline point-over bench-all fail && has budget-point-over '41 accepted points > budget 40'
record budget-point-over $? "$out/budget-point-over.txt"
budget_on not-run; brc not-run 1 && bline not-run regen-x fail && has budget-not-run 'did not run' && bline not-run bench-all pass
record budget-not-run $? "$out/budget-not-run.txt"
budget_on unbudgeted; brc unbudgeted 1 && bline unbudgeted unbudgeted fail && has budget-unbudgeted 'postlayout (1 ngspice runs)' && bline unbudgeted regen-x pass
record budget-unbudgeted $? "$out/budget-unbudgeted.txt"
budget_on outside; brc outside 1 && bline outside unbudgeted fail && has budget-outside 'outside any stage'
record budget-outside $? "$out/budget-outside.txt"
budget_on at-limit malformed.toml; mv "$out/budget-at-limit.txt" "$out/budget-malformed.txt"
brc malformed 2 && has budget-malformed "^$B/malformed.toml: budget.stage.\"regen x\" must hold sims and points"
record budget-malformed $? "$out/budget-malformed.txt"

# damage_lib.py's arguments on tests/cases/statran/tables.lib: each refusal exits 2 naming the reason and
# writes nothing; the accepted swap-slew names the two table corners that must catch it
L=tests/cases/statran/tables.lib
damage() {  # case args...: exit code on the last line of $out/<case>.txt
  local c=$1; shift
  python3 flow/liberty/damage_lib.py --lib $L --catch "$out/build/$c.catch" "$@" > "$out/$c.txt" 2>&1; echo $? >> "$out/$c.txt"
}
refused() { [ "$(tail -1 "$out/$1.txt")" = 2 ] && has "$1" "$2" && [ ! -e "$out/build/$1.lib" ]; }
mkdir -p "$out/build"
# outside any build/ folder: a fresh temporary folder (the gate's own $out lies under build/ in make test)
nb=$(mktemp -d)
damage damage-outside-build --out "$nb/damage-outside-build.lib" table-min --cell demo_dff --pin D --check setup --edge rise
refused damage-outside-build 'write it under build/' && [ ! -e "$nb/damage-outside-build.lib" ]; record damage-outside-build $? "$out/damage-outside-build.txt"
rmdir "$nb"
damage damage-not-smaller --out "$out/build/damage-not-smaller.lib" setup-min --cell demo_dff --pin D --edge rise --value 45
refused damage-not-smaller "45 ps (--value) is not smaller than the file's 40 ps: not a damage"; record damage-not-smaller $? "$out/damage-not-smaller.txt"
damage damage-wrong-option --out "$out/build/damage-wrong-option.lib" table-min --cell demo_dff --pin D --check setup --edge rise --with max,max
refused damage-wrong-option '--with does not apply to table-min'; record damage-wrong-option $? "$out/damage-wrong-option.txt"
damage damage-not-an-index --out "$out/build/damage-not-an-index.lib" flip-hold --cell demo_dff --pin D --edge rise --at 0.2,min
refused damage-not-an-index '0.2 is not a data index of demo_dff D hold rise (0.0186, 0.174, 0.6408)'; record damage-not-an-index $? "$out/damage-not-an-index.txt"
damage damage-equal-entries --out "$out/build/damage-equal-entries.lib" swap-slew --cell demo_mux --pin D1 --check hold --edge rise
refused damage-equal-entries 'are equal: exchanging them changes nothing'; record damage-equal-entries $? "$out/damage-equal-entries.txt"
damage damage-catch-corners --out "$out/build/damage-catch-corners.lib" swap-slew --cell demo_dff --pin D --check setup --edge fall
[ "$(tail -1 "$out/damage-catch-corners.txt")" = 0 ] && [ -s "$out/build/damage-catch-corners.lib" ] \
  && [ "$(cat "$out/build/damage-catch-corners.catch")" = $'D setup fall d=18.6 ck=18.6\nD setup fall d=640.8 ck=640.8' ]
record damage-catch-corners $? "$out/damage-catch-corners.txt"
