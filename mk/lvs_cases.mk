# The LVS gate at its limits (tests/cases/lvs/cases.tsv, reports/gates.md): damaged copies of evf_tspc_1's
# CDL and GDS (tests/cases/lvs/lvs_cases.py, each a deliberate test bug made under build/), each run through
# the cell LVS (flow/klayout/lvs.py) with the verdict it must get: one device's W and L one grid step past
# the LVS setup's tolerance on either side beside twins at the tolerance, D and CK swapped in the .subckt
# line beside the line written again in order, a short and an extra device beside twins one grid step
# short of them, and a missing or truncated layout, netlist and port-order model. The CDL copies also go
# through the composition-rule checker, which must pass them (it runs before LVS on a netlist); the layout
# W/L copies ride in the kit DRC batch, which must find them clean (mk/checks.mk).
# The tolerance itself is read from the kit deck and compared with the specification (lvs-setup), beside
# small decks that give the MOS devices a tolerance, none, or a statement the reader cannot read.
#   make lvs-cases lvs-setup
LVS_CASE_DIR := $(BUILD)/lvs-cases
LVS_CASE_SRC := tests/cases/caselib.py tests/cases/lvs/cases.tsv tests/cases/lvs/lvs_cases.py tests/cases/lvs/run_cases.py $(SPEC)
LVS_CASE_GDS := $(addprefix $(LVS_CASE_DIR)/,w-gds-past.gds w-gds-at.gds l-gds-past.gds l-gds-at.gds)
# the deck fixtures (tests/cases/lvs/decks/NAME) and the exit each must give: 1 a MOS tolerance that
# differs from the specification, 0 none, 2 the reader cannot run (a statement it cannot read; a folder
# that does not exist, "missing", which is never made)
LVS_DECKS := mos-w:1 mos-class-l:1 diode-only:0 garbled:2 missing:2
# the layout W/L copies in the kit DRC batch (mk/checks.mk drc-batch), each expected clean
LVS_DRC_CASES := $(addprefix lvs-,w-gds-past w-gds-at l-gds-past l-gds-at)
LVS_DRC_CASE_ARGS = $(foreach n,$(LVS_DRC_CASES),--case $(n)=$(LVS_CASE_DIR)/$(n:lvs-%=%).gds:$(shell python3 flow/spec.py get layout_gate.lvs_case_cell):clean)
EXPECT += $(addprefix drc-case/,$(LVS_DRC_CASES))
.PHONY: lvs-cases lvs-setup
TEST_TARGETS += lvs-cases lvs-setup
EXPECT += $(shell python3 tests/cases/lvs/run_cases.py items) lvs-setup/tolerance-from-deck \
  $(foreach d,$(LVS_DECKS),lvs-setup/deck-$(firstword $(subst :, ,$(d))))

$(LVS_CASE_DIR)/copies.stamp: $(CELLS_STAMP) $(LVS_CASE_SRC) cdl/evf_tspc_1.cdl verilog/evalflop.v
	@rm -rf $(LVS_CASE_DIR); mkdir -p $(LVS_CASE_DIR)
	@ok=1; for n in $$(awk -F'\t' '!/^#/ && $$1 != "name" && NF {print $$1}' tests/cases/lvs/cases.tsv); do \
	  $(KPY) tests/cases/lvs/run_cases.py make $$n $(LVS_CASE_DIR) > $(LVS_CASE_DIR)/$$n.log 2>&1 || { ok=0; cat $(LVS_CASE_DIR)/$$n.log; }; done; \
	  [ $$ok = 1 ] && touch $@ || echo "lvs cases: a copy could not be made (its case then has no input and fails)"
$(LVS_CASE_GDS): $(LVS_CASE_DIR)/copies.stamp

lvs-cases: $(LVS_CASE_DIR)/copies.stamp $(EVALFLOP)
	@flow/stagetime.sh "lvs cases" $(KPY) tests/cases/lvs/run_cases.py run $(LVS_CASE_DIR) --jobs 2 > $(LVS_CASE_DIR)/run.log 2>&1; \
	  grep -E '^(PASS|FAIL)' $(LVS_CASE_DIR)/run.log

lvs-setup:
	@mkdir -p $(BUILD)/reports/lvs-setup
	@if python3 tests/cases/lvs/deck_tolerance.py --report $(BUILD)/reports/lvs-setup/kit.txt > /dev/null 2>&1; then st=pass; else st=fail; fi; \
	  flow/result.sh lvs-setup tolerance-from-deck $$st $(BUILD)/reports/lvs-setup/kit.txt; cat $(BUILD)/reports/lvs-setup/kit.txt
	@for d in $(LVS_DECKS); do n=$${d%%:*}; want=$${d#*:}; r=$(BUILD)/reports/lvs-setup/deck-$$n.txt; \
	  python3 tests/cases/lvs/deck_tolerance.py tests/cases/lvs/decks/$$n > $$r 2>&1; rc=$$?; \
	  echo "exit $$rc, expected $$want" >> $$r; \
	  if [ $$rc = $$want ]; then st=pass; else st=fail; fi; flow/result.sh lvs-setup deck-$$n $$st $$r; \
	  echo "lvs-setup deck $$n: exit $$rc (expected $$want) $$st"; done
