# The gate itself (issue 15): the expected-result list, the list of figures not yet met, `make release`.
#   make test         writes build/results/expected.tsv (every EXPECT item of mk/*.mk: check/item) before
#                     any check runs; flow/results.sh fails an expected item without a result ("no result")
#                     and a result the list does not hold ("unexpected")
#   make open-check   (test) reports/open.tsv against the reports: every gap they show ("-", an upper
#                     bound) has its row, every row is still a gap (flow/open_check.py)
#   make gate-check   (test) the gate's own cases (flow/gate_cases.sh): a crashed check counted failed and
#                     named, a folder with one result not green, release refused while the list holds a row,
#                     `make PDK=nokit` stopped with a clear error
#   make release VERSION=x.y.z   tags vx.y.z; refused while reports/open.tsv holds a row (flow/release.sh)
.PHONY: open-check gate-check release expected-list
TEST_TARGETS += open-check gate-check
OPEN_LIST := reports/open.tsv
EXPECT += open-list/reports-match
GATE_CASES := results-crash results-one-file results-no-list results-unexpected results-complete open-complete \
  open-missing open-stale release-refused release-not-for-list make-nokit make-no-kit-root
EXPECT += $(addprefix gate/,$(GATE_CASES))

open-check:
	@mkdir -p $(BUILD)/reports
	@if python3 flow/open_check.py --open $(OPEN_LIST) --datasheet reports/datasheet.md --sweep reports/sweep.md \
	  --demonstrators reports/demonstrators.md > $(BUILD)/reports/open-check.txt 2>&1; then st=pass; else st=fail; fi; \
	  flow/result.sh open-list reports-match $$st $(BUILD)/reports/open-check.txt; cat $(BUILD)/reports/open-check.txt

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
