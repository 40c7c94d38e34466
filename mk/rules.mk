# E-TSPC composition-rule check (issue 5): `evalflop rules` on every cell's hand-written CDL, on
# every extracted netlist present in build/pex/, and on a damaged copy of evf_tspc_1 with D and CK
# swapped (which must be rejected). Writes build/reports/rules.tsv
# (cell, netlist kind, verdict, block classes, violations, chains under the exception re).
# A cell passes when the checker's verdict and violated rules equal the expectation written for its
# topology in tests/cases/rules/expected.tsv: PASS, STATIC, or (split-output TSPC) FAIL on r5, a true
# violation of the composition rules that the checker must keep reporting (the why column gives the
# argument from the paper for every verdict); an unexpected verdict in either direction fails.
#   make rules-check
RULES_DIR := $(BUILD)/rules
RULES := $(EVALFLOP) rules
RULES_DAMAGE_CELL := evf_tspc_1

.PHONY: rules-check
TEST_TARGETS += rules-check
EXPECT += $(foreach c,$(CELLS),rules/$(c)-cdl rules/$(c)-pex) $(if $(wildcard cdl/$(RULES_DAMAGE_CELL).cdl),rules/$(RULES_DAMAGE_CELL)-dck-rejected)

# One checker run per netlist; its TSV row goes to the table, its text report is the result's report.
# Extracted netlists are made by `make pex`; a cell without one fails its pex item.
rules-check: $(EVALFLOP) $(PEX_STAMP)
	@mkdir -p $(RULES_DIR) $(BUILD)/reports
	@printf 'cell\tkind\tverdict\tblocks\tviolations\texceptions\n' > $(BUILD)/reports/rules.tsv
	@for c in $(CELLS); do \
	  for kind in cdl pex; do \
	    if [ $$kind = cdl ]; then f=cdl/$$c.cdl; else f=$(BUILD)/pex/$$c.spice; [ -f $$f ] || { echo "rules $$c (pex): no extracted netlist $$f" > $(RULES_DIR)/$$c.pex.txt; \
	      flow/result.sh rules $$c-pex fail $(RULES_DIR)/$$c.pex.txt; continue; }; fi; \
	    rep=$(RULES_DIR)/$$c.$$kind.txt; \
	    $(RULES) $$f --top $$c > $$rep 2>&1; \
	    row=$$($(RULES) $$f --top $$c --format tsv 2>/dev/null | tail -n +2 | cut -f3-); \
	    [ -n "$$row" ] || row=$$(printf 'ERROR\t-\t%s\t0' "$$(head -c 300 $$rep | tr '\t\n' '  ')"); \
	    printf '%s\t%s\t%s\n' $$c $$kind "$$row" >> $(BUILD)/reports/rules.tsv; \
	    exp=$$(flow/rules_expected.sh $$c); verdict=$$(printf '%s' "$$row" | cut -f1); \
	    rules=$$(printf '%s' "$$row" | cut -f3 | tr ';' '\n' | cut -d: -f1 | grep -v '^-$$' | paste -sd, -); rules=$${rules:--}; \
	    if [ "$$verdict $$rules" = "$$exp" ]; then st=pass; else st=fail; echo "rules $$c ($$kind): got '$$verdict $$rules', expected '$$exp' (tests/cases/rules/expected.tsv)" >> $$rep; fi; \
	    if [ "$$verdict" != PASS ] && [ "$$verdict" != STATIC ] && ! flow/dont_use.sh $$c $(LIB_FILES) >> $$rep; then st=fail; \
	      echo "rules $$c ($$kind): a cell that violates a composition rule must not be offered for use (views/lib/dont_use.tsv; dont_use in both Liberty files or named there as left out)" >> $$rep; fi; \
	    flow/result.sh rules $$c-$$kind $$st $$rep; \
	  done; \
	done
	@if [ -f cdl/$(RULES_DAMAGE_CELL).cdl ]; then \
	  f=$(RULES_DIR)/$(RULES_DAMAGE_CELL)_dck.cdl; rep=$(RULES_DIR)/$(RULES_DAMAGE_CELL)_dck.txt; \
	  sed -E '/^[Mm]/{s/ D / @@ /g; s/ CK / D /g; s/ @@ / CK /g}' cdl/$(RULES_DAMAGE_CELL).cdl > $$f; \
	  if cmp -s $$f cdl/$(RULES_DAMAGE_CELL).cdl; then echo "rules-check: D/CK swap changed nothing in $(RULES_DAMAGE_CELL)" > $$rep; st=fail; \
	  else $(RULES) $$f --top $(RULES_DAMAGE_CELL) > $$rep 2>&1; rc=$$?; \
	    if [ $$rc -eq 1 ]; then st=pass; else st=fail; fi; fi; \
	  row=$$($(RULES) $$f --top $(RULES_DAMAGE_CELL) --format tsv 2>/dev/null | tail -n +2 | cut -f3-); \
	  printf '%s\t%s\t%s\n' $(RULES_DAMAGE_CELL) damaged-D-CK-swap "$$row" >> $(BUILD)/reports/rules.tsv; \
	  flow/result.sh rules $(RULES_DAMAGE_CELL)-dck-rejected $$st $$rep; \
	fi
	@column -t -s $$'\t' $(BUILD)/reports/rules.tsv | cut -c1-200
