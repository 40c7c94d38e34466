# Characterisation on extracted netlists and setup/hold per data input.
#   make table       energy/bit (PRBS7, 0 %, 100 %), clock-to-Q, function, divide-by-2 toggle rate and
#                    setup/hold of every flop and the kit flops at the characterised corners of
#                    spec/evalflop.toml (flow.characterised: tt and ss) on build/pex netlists
#                    (charz-char run, decks in parallel, one per core); merged-logic flops: setup/hold per
#                    data input; the flop + separate kit gate benches (`charz-char pairs`, tt only);
#                    the Liberty runs and retention (mk/liberty.mk), the divider's figures (mk/divider.mk);
#                    writes build/reports/char.tsv,
#                    reports/comparison.md, reports/datasheet.md and the Liberty files (all committed);
#                    wall and CPU time in build/reports/char-wall.txt
#   make table-regen (test) the same runs (char, pairs, retention into build/regen/, the Liberty runs of
#                    liberty-check reused) write comparison.md and datasheet.md again under build/regen/:
#                    both must equal the committed files byte for byte, and the characterisation figures
#                    that the Liberty takes (views/lib/char.tsv; the divider's, views/lib/divider.tsv) must
#                    equal the regenerated ones
#   make char-check  (test) the clock-to-Q of every flop at tt from the table-regen run within 10 % of the
#                    committed reports/comparison.md (catches a drift that table-regen reports as a diff)
CHARZ_CHAR := target/release/charz-char
CHAR_CELLS = $(FLOP_CELLS) $(KIT_FLOPS)
# the characterised corners of the specification
CHAR_CORNERS ?= $(call csv,$(SPEC_CHARACTERISED_CORNERS))
REGEN := $(BUILD)/regen

.PHONY: table table-regen char-check
ALL_TARGETS += table
TEST_TARGETS += char-check table-regen
EXPECT += table-regen/comparison table-regen/datasheet table-regen/liberty-char-tsv $(addprefix char-check/,$(CHAR_CELLS)) \
  $(if $(DIV_CELLS),table-regen/liberty-divider-tsv)

$(CHARZ_CHAR): $(shell find crates/charz -name '*.rs' -o -name Cargo.toml) $(SPEC)
	cargo build --release -q -p evalflop-charz --bin charz-char

# Liberty runs of liberty-check (mk/liberty.mk), reused by table-regen
LIBTEST := $(BUILD)/liberty/test
CHARZ_LIB := target/release/charz-lib

table: $(CHARZ_CHAR) $(BUILD)/pex.stamp
	@mkdir -p $(BUILD)/reports
	@t0=$$(date +%s.%N); \
	  flow/stagetime.sh char $(CHARZ_CHAR) run --pex $(PEX_DIR) --out $(BUILD)/char --tsv $(BUILD)/reports/char.tsv \
	  --times $(BUILD)/reports/char-times.tsv --corners $(CHAR_CORNERS) --jobs $(JOBS) $(CHAR_CELLS) | tee $(BUILD)/reports/char-run.log; \
	  flow/stagetime.sh char-pairs $(CHARZ_CHAR) run --pex $(PEX_DIR) --out $(BUILD)/char-pairs --tsv $(BUILD)/reports/char-pairs.tsv \
	  --times $(BUILD)/reports/char-pairs-times.tsv --corners tt --jobs $(JOBS) $$($(CHARZ_CHAR) pairs) | tee $(BUILD)/reports/char-pairs-run.log; \
	  $(MAKE) --no-print-directory liberty-runs constraints retention $(if $(DIV_CELLS),divider-figures); \
	  t1=$$(date +%s.%N); awk -v a=$$t0 -v b=$$t1 -v n=$$(nproc) -v j=$(JOBS) 'BEGIN{printf "table runs wall %.1f s on %s cores (JOBS=%s)\n", b-a, n, j}' \
	  > $(BUILD)/reports/char-wall.txt; grep -h "CPU s" $(BUILD)/reports/char-run.log $(BUILD)/reports/char-pairs-run.log \
	  $(BUILD)/reports/lib-run.log $(BUILD)/reports/constraint-run.log $(BUILD)/reports/retention-run.log \
	  $(if $(DIV_CELLS),$(BUILD)/reports/divider-run.log) >> $(BUILD)/reports/char-wall.txt; cat $(BUILD)/reports/char-wall.txt
	@$(CHARZ_CHAR) table --tsv $(BUILD)/reports/char.tsv --layout $(BUILD)/reports/cells-layout.tsv --pex-tsv $(BUILD)/reports/pex.tsv \
	  --sweep reports/sweep.md --comparison reports/comparison.md --datasheet reports/datasheet.md
	@echo "wrote reports/comparison.md reports/datasheet.md"
	@$(MAKE) --no-print-directory liberty-write

# --- make test: the runs again into build/regen ---
# Plain file targets: `make test` removes build/regen and build/liberty/test before it starts, so they run
# once in every gate (remove them by hand to rerun table-regen alone). A phony prerequisite that forced
# them made make -j start regen-char only on its second walk over the goals (2100 s into a 2-core run).
$(REGEN)/char.tsv: $(CHARZ_CHAR) $(PEX_STAMP)
	@mkdir -p $(REGEN)
	@flow/stagetime.sh regen-char $(CHARZ_CHAR) run --pex $(PEX_DIR) --out $(REGEN)/char --tsv $(REGEN)/char.tsv \
	  --times $(REGEN)/char-times.tsv --corners $(CHAR_CORNERS) --jobs $(JOBS) $(CHAR_CELLS) > $(REGEN)/char-run.log 2>&1; \
	  flow/stagetime.sh regen-char-pairs $(CHARZ_CHAR) run --pex $(PEX_DIR) --out $(REGEN)/char-pairs --tsv $(REGEN)/char-pairs.tsv \
	  --times $(REGEN)/char-pairs-times.tsv --corners tt --jobs $(JOBS) $$($(CHARZ_CHAR) pairs) > $(REGEN)/char-pairs-run.log 2>&1; \
	  cat $(REGEN)/char-run.log $(REGEN)/char-pairs-run.log
$(REGEN)/retention.tsv: $(CHARZ_LIB) $(PEX_STAMP)
	@mkdir -p $(REGEN)
	@flow/stagetime.sh regen-retention $(CHARZ_LIB) retention --pex $(PEX_DIR) --out $(REGEN)/retention \
	  --data $(REGEN)/retention.tsv --jobs $(JOBS) $(DYN_CELLS) > $(REGEN)/retention-run.log 2>&1; cat $(REGEN)/retention-run.log

# comparison.md and datasheet.md from the regenerated figures and the Liberty runs of liberty-check
table-regen: $(REGEN)/char.tsv $(REGEN)/retention.tsv $(LIBTEST)/lib.tsv
	@cp $(LIBTEST)/lib.tsv $(REGEN)/lib.tsv; cp $(LIB_DIR)/constraint.tsv $(REGEN)/constraint.tsv
	@$(CHARZ_CHAR) table --tsv $(REGEN)/char.tsv --layout $(BUILD)/reports/cells-layout.tsv --pex-tsv $(BUILD)/reports/pex.tsv \
	  --sweep reports/sweep.md --comparison $(REGEN)/comparison.md --datasheet $(REGEN)/datasheet.md > $(REGEN)/table.log 2>&1; \
	  for f in comparison datasheet; do \
	  if diff -u reports/$$f.md $(REGEN)/$$f.md > $(REGEN)/$$f.diff 2>&1; then st=pass; else st=fail; fi; \
	  flow/result.sh table-regen $$f $$st $(REGEN)/$$f.diff; echo "table-regen $$f $$st"; done; \
	  if diff -u $(LIB_DIR)/char.tsv $(REGEN)/char.tsv > $(REGEN)/char-tsv.diff 2>&1; then st=pass; else st=fail; fi; \
	  flow/result.sh table-regen liberty-char-tsv $$st $(REGEN)/char-tsv.diff; echo "table-regen liberty-char-tsv $$st"; \
	  $(if $(DIV_CELLS),if diff -u $(LIB_DIR)/divider.tsv $(REGEN)/divider.tsv > $(REGEN)/divider-tsv.diff 2>&1; then st=pass; else st=fail; fi; \
	  flow/result.sh table-regen liberty-divider-tsv $$st $(REGEN)/divider-tsv.diff; echo "table-regen liberty-divider-tsv $$st";) \
	  grep -h "CPU s" $(REGEN)/char-run.log $(REGEN)/char-pairs-run.log $(REGEN)/retention-run.log $(LIBTEST)/run.log \
	  $(if $(DIV_CELLS),$(REGEN)/divider-run.log)

char-check: $(CHARZ_CHAR) $(REGEN)/char.tsv
	@$(CHARZ_CHAR) check --tsv $(REGEN)/char.tsv --comparison reports/comparison.md $(CHAR_CELLS) > $(REGEN)/char-check.txt; \
	  for c in $(CHAR_CELLS); do \
	  if grep -q "^$$c pass" $(REGEN)/char-check.txt; then flow/result.sh char-check $$c pass $(REGEN)/char-check.txt; \
	  else flow/result.sh char-check $$c fail $(REGEN)/char-check.txt; fi; done; cat $(REGEN)/char-check.txt
