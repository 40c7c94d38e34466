# The gate itself (issue 15): the expected-result list, the list of figures not yet met, `make release`.
#   make test         writes build/results/expected.tsv (every EXPECT item of mk/*.mk: check/item) before
#                     any check runs; flow/results.sh fails an expected item without a result ("no result")
#                     and a result the list does not hold ("unexpected")
#   make open-check   (test, after every other check) reports/open.tsv against the reports and the scope of
#                     spec/evalflop.toml: every gap the reports show ("-", an upper bound) and every scope
#                     item without a passing result in build/results has its row, every row is still a
#                     gap (flow/open_check.py); alone it reads the results of the last make test
#   make spec-check   (test) no value of spec/evalflop.toml typed again in crates/ flow/ mk/ sim/ designs/
#                     outside comments (flow/spec_check.py: corner model and Liberty names, corner supplies,
#                     named constants holding a bench, limit or threshold value, hand-written SDC)
#   make gate-check   (test) the gate's own cases (flow/gate_cases.sh): a crashed check counted failed and
#                     named, a folder with one result not green, release refused while the list holds a row,
#                     `make PDK=nokit` stopped with a clear error
#   make release VERSION=x.y.z   tags vx.y.z; refused while reports/open.tsv holds a row (flow/release.sh)
.PHONY: open-check spec-check gate-check release expected-list
# open-check reads the results of every other check: make test runs it after them (see the top Makefile)
TEST_TARGETS += gate-check spec-check
EXPECT += spec/literals
OPEN_LIST := reports/open.tsv
EXPECT += open-list/reports-match
GATE_CASES := results-crash results-one-file results-no-list results-unexpected results-complete open-complete \
  open-missing open-stale open-scope-missing open-scope-stale open-scope-one-proof-fails open-scope-not-built \
  open-cell-not-in-scope spec-typed-const spec-comment-only spec-typed-python spec-typed-sdc spec-malformed \
  release-refused release-not-for-list make-nokit make-no-kit-root
EXPECT += $(addprefix gate/,$(GATE_CASES))

open-check:
	@mkdir -p $(BUILD)/reports
	@if python3 flow/open_check.py --open $(OPEN_LIST) --datasheet reports/datasheet.md --sweep reports/sweep.md \
	  --demonstrators reports/demonstrators.md --spec $(SPEC) --results $(BUILD)/results --cdl-dir cdl \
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
