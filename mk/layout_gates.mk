# reports/gates.md: every layout gate (DRC, LVS, LEF, XOR against the kit, row template) with its limit,
# its cases just past and just inside it, and where each runs, generated from the specification and the
# case lists (flow/gates_report.py). `make gates-report` rewrites the committed file; `make test` compares
# it with a fresh copy under build/.
.PHONY: gates-report gates-report-check
TEST_TARGETS += gates-report-check
EXPECT += gates/report
GATES_REPORT_SRC := flow/gates_report.py tests/cases/caselib.py $(SPEC) tests/cases/drc/cases.tsv tests/cases/lvs/cases.tsv \
  tests/cases/lef/cases.tsv tests/cases/xor/cases.tsv tests/cases/template/cases.tsv
gates-report: $(GATES_REPORT_SRC)
	python3 flow/gates_report.py reports/gates.md
gates-report-check:
	@mkdir -p $(BUILD)/reports
	@if python3 flow/gates_report.py $(BUILD)/reports/gates.md 2> $(BUILD)/reports/gates.err && \
	  diff -u reports/gates.md $(BUILD)/reports/gates.md > $(BUILD)/reports/gates.diff 2>&1; then \
	  flow/result.sh gates report pass $(BUILD)/reports/gates.diff; \
	else cat $(BUILD)/reports/gates.err >> $(BUILD)/reports/gates.diff; flow/result.sh gates report fail $(BUILD)/reports/gates.diff; \
	  echo "gates-report-check: reports/gates.md is not what flow/gates_report.py writes (make gates-report), see $(BUILD)/reports/gates.diff"; fi
