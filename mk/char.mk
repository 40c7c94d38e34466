# Characterisation on extracted netlists (issue 6, first version).
#   make table       energy/bit (PRBS7, 0 %, 100 %), clock-to-Q, divide-by-2 toggle rate of every flop and
#                    the kit flops at tt and ss on build/pex netlists (charz-char run, decks in parallel,
#                    one per core); writes build/reports/char.tsv, reports/comparison.md, reports/datasheet.md
#                    (both committed); wall time in build/reports/char-wall.txt. Merged-logic flops (issue 8)
#                    are measured as D flops (other inputs tied); the flop + separate kit gate benches
#                    (`charz-char pairs`, tt only) -> build/reports/char-pairs.tsv, a section of comparison.md
#   make char-check  re-simulates the clock-to-Q arc (tt) of every flop and compares with the committed
#                    reports/comparison.md (within 10 %)
CHARZ_CHAR := target/release/charz-char
CHAR_CELLS = $(FLOP_CELLS) $(KIT_FLOPS)
CHAR_CORNERS ?= tt,ss

.PHONY: table char-check
ALL_TARGETS += table
TEST_TARGETS += char-check

$(CHARZ_CHAR): $(shell find crates/charz -name '*.rs' -o -name Cargo.toml)
	cargo build --release -q -p evalflop-charz --bin charz-char

table: $(CHARZ_CHAR) $(BUILD)/pex.stamp
	@mkdir -p $(BUILD)/reports
	@t0=$$(date +%s.%N); flow/stagetime.sh char $(CHARZ_CHAR) run --pex $(PEX_DIR) --out $(BUILD)/char \
	  --tsv $(BUILD)/reports/char.tsv --corners $(CHAR_CORNERS) --jobs $(JOBS) $(CHAR_CELLS) | tee $(BUILD)/reports/char-run.log; \
	  flow/stagetime.sh char-pairs $(CHARZ_CHAR) run --pex $(PEX_DIR) --out $(BUILD)/char-pairs \
	  --tsv $(BUILD)/reports/char-pairs.tsv --corners tt --jobs $(JOBS) $$($(CHARZ_CHAR) pairs) | tee -a $(BUILD)/reports/char-run.log; \
	  t1=$$(date +%s.%N); awk -v a=$$t0 -v b=$$t1 -v n=$$(nproc) -v j=$(JOBS) 'BEGIN{printf "char run wall %.1f s on %s cores (JOBS=%s)\n", b-a, n, j}' \
	  | tee $(BUILD)/reports/char-wall.txt
	@$(MAKE) --no-print-directory liberty-runs retention
	@$(CHARZ_CHAR) table --tsv $(BUILD)/reports/char.tsv --layout $(BUILD)/reports/cells-layout.tsv \
	  --pex-tsv $(BUILD)/reports/pex.tsv --comparison reports/comparison.md --datasheet reports/datasheet.md
	@echo "wrote reports/comparison.md reports/datasheet.md"
	@$(MAKE) --no-print-directory liberty-write

char-check: $(CHARZ_CHAR) $(BUILD)/pex.stamp
	@mkdir -p $(BUILD)/reports
	@$(CHARZ_CHAR) check --pex $(PEX_DIR) --out $(BUILD)/char-check --comparison reports/comparison.md \
	  --jobs $(JOBS) $(CHAR_CELLS) > $(BUILD)/reports/char-check.txt; \
	  for c in $(CHAR_CELLS); do \
	  if grep -q "^$$c pass" $(BUILD)/reports/char-check.txt; then flow/result.sh char-check $$c pass $(BUILD)/reports/char-check.txt; \
	  else flow/result.sh char-check $$c fail $(BUILD)/reports/char-check.txt; fi; done; cat $(BUILD)/reports/char-check.txt
