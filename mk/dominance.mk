# Dominance check of ratioed and N-MOS-like blocks (issue 7, E-TSPC Table 1) on extracted netlists.
#   make dominance-check   `evalflop dominance` on every cell's build/pex/<cell>.spice: the rule
#                          checker's N-MOS-like / ratioed blocks, each forced into its Table 1
#                          conducting condition (DC operating point) at the reference and the
#                          required corners of spec/evalflop.toml (flow.dominance_reference: tt;
#                          flow.dominance_required: ss, sf, fs at the slow supply, hot and cold;
#                          required: margin >= limit.dominance_margin_mv to the threshold of what
#                          the output drives). Writes build/reports/dominance.tsv
#                          (cell, block, condition, corner, level, threshold, margin, W ratio, result),
#                          reports/dominance.md (datasheet section, committed) and one result per cell.
# Damaged copy: evf_tspcr_1 with its slave pull-down MN3 (stage c) narrowed to DOM_DAMAGE_W, laid out
# with `evalflop cells`, extracted with Magic, checked the same way; it must fail a required
# (slow/skewed) corner while still passing at tt (result damage/dominance-narrow-...: pass when so).
DOM_DIR := $(BUILD)/dominance
DOM_DAMAGE_CELL := evf_tspcr_1
DOM_DAMAGE_DEV := MN3
DOM_DAMAGE_W := 0.4u
DOM_DAMAGE := $(DOM_DIR)/damage
DOM_DAMAGE_LABEL := $(DOM_DAMAGE_CELL)-$(DOM_DAMAGE_DEV)-$(DOM_DAMAGE_W)

.PHONY: dominance-check
TEST_TARGETS += dominance-check
EXPECT += $(addprefix dominance/,$(CELLS)) damage/dominance-narrow-$(DOM_DAMAGE_CELL)

dominance-check: $(EVALFLOP) $(PEX_STAMP)
	@mkdir -p $(DOM_DIR) $(BUILD)/reports reports
	@flow/stagetime.sh dominance $(EVALFLOP) dominance $(CELLS) --pex-dir $(PEX_DIR) --out $(DOM_DIR)/run \
	  --tsv $(DOM_DIR)/cells.tsv > $(DOM_DIR)/cells.txt 2>&1; true
	@for c in $(CELLS); do \
	  rep=$(DOM_DIR)/$$c.txt; awk -v c=$$c '/^[^ ]/{on=($$1==c":")} on' $(DOM_DIR)/cells.txt > $$rep; \
	  grep -F "$$c" $(DOM_DIR)/cells.txt | grep -v '^ ' | grep -v "^$$c:" >> $$rep || true; \
	  rows=$$(awk -F'\t' -v c=$$c '$$1==c' $(DOM_DIR)/cells.tsv | wc -l); \
	  bad=$$(awk -F'\t' -v c=$$c '$$1==c && $$5!="ref" && $$11!="pass"' $(DOM_DIR)/cells.tsv | wc -l); \
	  if [ $$rows -gt 0 ] && [ $$bad -eq 0 ]; then st=pass; else st=fail; \
	    [ $$rows -gt 0 ] || echo "dominance $$c: no result (extracted netlist $(PEX_DIR)/$$c.spice missing or unreadable)" >> $$rep; fi; \
	  flow/result.sh dominance $$c $$st $$rep; \
	done
	@rm -rf $(DOM_DAMAGE); mkdir -p $(DOM_DAMAGE)/cdl; rep=$(DOM_DIR)/damage.txt; : > $$rep; \
	sed -E 's/^($(DOM_DAMAGE_DEV) .* )w=[0-9.]+u/\1w=$(DOM_DAMAGE_W)/' cdl/$(DOM_DAMAGE_CELL).cdl > $(DOM_DAMAGE)/cdl/$(DOM_DAMAGE_CELL).cdl; \
	if cmp -s cdl/$(DOM_DAMAGE_CELL).cdl $(DOM_DAMAGE)/cdl/$(DOM_DAMAGE_CELL).cdl; then \
	  echo "dominance damage: narrowing $(DOM_DAMAGE_DEV) changed nothing in $(DOM_DAMAGE_CELL)" >> $$rep; \
	  flow/result.sh damage dominance-narrow-$(DOM_DAMAGE_CELL) fail $$rep; exit 0; fi; \
	diff cdl/$(DOM_DAMAGE_CELL).cdl $(DOM_DAMAGE)/cdl/$(DOM_DAMAGE_CELL).cdl >> $$rep; \
	$(EVALFLOP) cells --cdl-dir $(DOM_DAMAGE)/cdl --out $(DOM_DAMAGE)/build >> $$rep 2>&1 && \
	flow/magic/extract.sh $(DOM_DAMAGE)/build/gds/$(DOM_DAMAGE_CELL).gds $(DOM_DAMAGE_CELL) $(DOM_DAMAGE)/pex >> $$rep 2>&1; \
	flow/stagetime.sh "damage dominance" $(EVALFLOP) dominance $(DOM_DAMAGE_CELL) --netlist $(DOM_DAMAGE)/pex/$(DOM_DAMAGE_CELL).spice --label $(DOM_DAMAGE_LABEL) \
	  --cdl-dir $(DOM_DAMAGE)/cdl --out $(DOM_DIR)/run --tsv $(DOM_DIR)/damage.tsv >> $$rep 2>&1; rc=$$?; \
	failed=$$(awk -F'\t' 'NR>1 && $$5=="yes" && $$11=="fail" {print $$2}' $(DOM_DIR)/damage.tsv 2>/dev/null | sort -u); \
	ttok=$$(printf '%s\n' "$$failed" | while IFS= read -r b; do [ -n "$$b" ] || continue; \
	  awk -F'\t' -v b="$$b" 'NR>1 && $$2==b && $$5=="ref" && $$11=="pass"' $(DOM_DIR)/damage.tsv | grep -q . || echo no; done); \
	if [ $$rc -eq 1 ] && [ -n "$$failed" ] && [ -z "$$ttok" ]; then st=pass; \
	  echo "dominance damage: caught at a required corner (block $$failed), passes at tt" >> $$rep; \
	else st=fail; echo "dominance damage: not caught, or failing at tt too (rc=$$rc, failing blocks: $$failed)" >> $$rep; fi; \
	flow/result.sh damage dominance-narrow-$(DOM_DAMAGE_CELL) $$st $$rep
	@{ cat $(DOM_DIR)/cells.tsv; tail -n +2 $(DOM_DIR)/damage.tsv 2>/dev/null | sed 's/\tpass$$/\tpass (damaged copy)/; s/\tfail$$/\tfail (damaged copy, expected)/'; } > $(BUILD)/reports/dominance.tsv
	@$(EVALFLOP) dominance --md $(BUILD)/reports/dominance.tsv > reports/dominance.md
	@column -t -s $$'\t' $(BUILD)/reports/dominance.tsv | cut -c1-220
