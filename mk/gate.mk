# The gate itself: the expected-result list, the list of figures not yet met, `make release`.
#   make test         writes build/results/expected.tsv (every EXPECT item of mk/*.mk: check/item) before
#                     any check runs; flow/results.sh fails an expected item without a result ("no result")
#                     and a result the list does not hold ("unexpected")
#   make open-check   (test, after every other check) reports/open.tsv against the reports (reports/ci-times.md
#                     among them: the gate's 2-core wall time against the specification's) and the scope of
#                     spec/evalflop.toml: every gap the reports show ("-", an upper bound) and every scope
#                     item without a passing result in build/results has its row, every row is still a
#                     gap (flow/open_check.py); alone it reads the results of the last make test
#   make spec-check   (test) no value of spec/evalflop.toml typed again in crates/ flow/ mk/ sim/ designs/
#                     outside comments (flow/spec_check.py: corner model and Liberty names, corner supplies,
#                     named constants holding a bench, limit or threshold value, hand-written SDC)
#   make budget-check (test, after every other check) the ngspice runs and accepted transient time points of
#                     each stage of this make test (flow/stagetime.sh) against [budget.stage] of the
#                     specification (flow/budget.py): one result per budget, and `unbudgeted` (a stage that ran
#                     ngspice without one); alone it reads the stage table of the last make test
#   make gate-check   (test) the gate's own cases (flow/gate_cases.sh): a crashed check counted failed and
#                     named, a folder with one result not green, release refused while the list holds a row,
#                     `make PDK=nokit` stopped with a clear error
#   make release VERSION=x.y.z   tags vx.y.z; refused while reports/open.tsv holds a row (flow/release.sh)
.PHONY: open-check spec-check gate-check release expected-list budget-check
# open-check reads the results of every other check: make test runs it after them (see the top Makefile)
TEST_TARGETS += gate-check spec-check
EXPECT += spec/literals
OPEN_LIST := reports/open.tsv
EXPECT += open-list/reports-match
GATE_CASES := results-crash results-one-file results-no-list results-unexpected results-complete open-complete \
  open-missing open-stale open-scope-missing open-scope-stale open-scope-one-proof-fails open-scope-not-built \
  open-cell-not-in-scope open-divider-target open-scope-kind-unknown open-gate-time-over open-gate-time-at open-gate-time-stale open-gate-time-other-cores spec-typed-const spec-comment-only spec-typed-python spec-typed-sdc spec-malformed spec-tcl \
  spec-modes-sdc spec-modes-edges-missing spec-modes-build-unknown spec-period-from-bad \
  release-refused release-not-for-list make-nokit make-no-kit-root budget-at-limit budget-run-over budget-point-over \
  budget-not-run budget-unbudgeted budget-outside budget-malformed damage-outside-build damage-not-smaller \
  damage-wrong-option damage-not-an-index damage-equal-entries damage-catch-corners
EXPECT += $(addprefix gate/,$(GATE_CASES))

EXPECT += $(addprefix budget/,$(SPEC_BUDGET_ITEMS) unbudgeted)
budget-check:
	@mkdir -p $(BUILD)/reports
	@python3 flow/budget.py --times $(BUILD)/reports/stage-times.tsv > $(BUILD)/reports/budget.tsv 2> $(BUILD)/reports/budget.err; \
	  for i in $(SPEC_BUDGET_ITEMS) unbudgeted; do \
	  if awk -F'\t' -v i=$$i '$$1 == i && $$2 == "pass" {ok = 1} END {exit !ok}' $(BUILD)/reports/budget.tsv; then st=pass; else st=fail; fi; \
	  flow/result.sh budget $$i $$st $(BUILD)/reports/budget.tsv; done; \
	  cat $(BUILD)/reports/budget.err; awk -F'\t' '{print "budget " $$1 ": " $$2 " (" $$3 ")"}' $(BUILD)/reports/budget.tsv

open-check:
	@mkdir -p $(BUILD)/reports
	@if python3 flow/open_check.py --open $(OPEN_LIST) --datasheet reports/datasheet.md --sweep reports/sweep.md \
	  --demonstrators reports/demonstrators.md --spec $(SPEC) --results $(BUILD)/results --cdl-dir cdl \
	  --ci-times reports/ci-times.md \
	  > $(BUILD)/reports/open-check.txt 2>&1; then st=pass; else st=fail; fi; \
	  flow/result.sh open-list reports-match $$st $(BUILD)/reports/open-check.txt; cat $(BUILD)/reports/open-check.txt

spec-check:
	@mkdir -p $(BUILD)/reports
	@if python3 flow/spec_check.py > $(BUILD)/reports/spec-check.txt 2>&1; then st=pass; else st=fail; fi; \
	  flow/result.sh spec literals $$st $(BUILD)/reports/spec-check.txt; tail -20 $(BUILD)/reports/spec-check.txt

gate-check:
	@flow/gate_cases.sh $(BUILD)/gate

# the expected results, one "check<TAB>item" line each (make test writes it first; `make expected-list` shows it)
expected-list:
	@mkdir -p $(BUILD)/results
	@set -o pipefail; printf '%s\n' $(EXPECT) | awk -F/ 'NF == 2 {print $$1 "\t" $$2; next} {print "bad EXPECT item (not check/item): " $$0 > "/dev/stderr"; bad = 1} END {exit bad}' \
	  | sort > $(BUILD)/results/expected.tsv
	@echo "expected results: $$(wc -l < $(BUILD)/results/expected.tsv) (build/results/expected.tsv)"

release:
	@bash flow/release.sh "$(VERSION)" $(OPEN_LIST)
