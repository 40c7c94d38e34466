# Liberty views, Liberty checks, retention and the characterisation speed bench.
#   make liberty            views/lib/evalflop_<liberty>.lib of each characterised corner (committed; the
#                           corners and their Liberty names from spec/evalflop.toml):
#                           `liberty-runs` (3x4 clock-to-Q tables, pin caps, clock power, leakage of every
#                           cell at each of those corners, build/reports/lib.tsv) then `liberty-write` (with
#                           the setup/hold of build/reports/char.tsv). `make table` runs both (and retention)
#   make constraints        setup/hold tables over data x clock pin transition (crates/charz/src/constraint.rs)
#                           of every flop and kit flop at the characterised corners, and the smallest-transition
#                           entry of each flop + kit gate bench at tt (the reports' pair section) ->
#                           build/reports/constraint.tsv, with the divider cells' MC tables appended (make
#                           divider-constraints, mk/divider.mk: pin MC, the one state "-" and its worst "*"),
#                           copied to views/lib/constraint.tsv (committed; the
#                           Liberty writer and the reports read it); `make table` runs it. Not repeated by
#                           `make test`: every table is checked there against an independent transient at its
#                           corner transitions (mk/statran.mk)
#   make retention          lowest clock rate that keeps state, dynamic cells, at the retention corners of
#                           the specification (flow.retention)
#                           -> build/reports/retention.tsv (read by the comparison table and datasheet)
#   make liberty-check      (test) OpenSTA reads the kit Liberty and ours with no warning and reports a
#                           path through every cell of build/liberty/allcells.v at both corners; the
#                           Liberty runs are repeated (build/liberty/test/lib.tsv, once per make run; the
#                           comparison/datasheet regeneration of table-regen reads them too) and the files
#                           written again under build/ must equal the committed ones
#   make liberty-arc-check  (test) one clock-to-Q (A->Y) arc per cell re-simulated at the first characterised
#                           corner (tt) at a point between the grid points within limit.arc_tolerance (10 %)
#                           of that corner's committed Liberty table
#                           (interpolated); a copy with one cell_rise table halved must be caught; a cell
#                           the file leaves out passes only as a withdrawn cell it names (flow/dont_use.sh)
#   make bench-char         wall time and ngspice runs, one cell at one corner, vs one point per run
CHARZ_LIB := target/release/charz-lib
# The plain D flip-flops (ports D CK Q VDD VSS), the merged-logic flops (A B CK Q, D0 D1 S CK Q;
# clock-to-Q and clock power as D flops with the other inputs tied, pin capacitance and setup/hold per data
# input, see crates/charz/src/measure.rs), evf_inv_1 and the dividers (DIV_CELLS, the top Makefile: ports
# CK MC Q VDD VSS; their Liberty bench crates/charz/src/divlib.rs: CK -> Q in both moduli, pin caps, clock
# power, leakage; MC's setup/hold tables come with the flops' in views/lib/constraint.tsv and the minimum
# CK pulse widths from the divider's figures, views/lib/divider.tsv, both committed beside the Liberty).
LIB_PLAIN := $(sort $(basename $(notdir $(shell grep -l -i -E '^\.SUBCKT +[^ ]+ +D +CK +Q +VDD +VSS *$$' cdl/evf_*.cdl 2>/dev/null))))
LIB_MERGED := $(sort $(basename $(notdir $(shell grep -l -i -E '^\.SUBCKT +[^ ]+ +(A +B|D0 +D1 +S) +CK +Q +VDD +VSS *$$' cdl/evf_*.cdl 2>/dev/null))))
LIB_FLOPS := $(LIB_PLAIN) $(LIB_MERGED)
LIB_CELLS = $(LIB_FLOPS) evf_inv_1 $(DIV_CELLS)
# the divider figures the Liberty writer reads (minimum CK pulse widths)
LIB_DIV_FIGS := $(LIB_DIR)/divider.tsv
LIB_CORNERS ?= $(call csv,$(SPEC_CHARACTERISED_CORNERS))
# one file per characterised corner (evf_lib, the top Makefile)
LIB_FILES := $(foreach c,$(SPEC_CHARACTERISED_CORNERS),$(call evf_lib,$(c)))
# the file of the arc check: the first characterised corner's (the corner charz-lib check simulates)
ARC_LIB := $(firstword $(LIB_FILES))
# retention: the plain dynamic flops (the merged cells are not in the retention run yet)
DYN_CELLS = $(filter-out evf_c2mos_%,$(LIB_PLAIN))
HALVED_CELL ?= evf_tspc_1

.PHONY: liberty liberty-runs liberty-write constraints retention liberty-check liberty-arc-check bench-char
# `make` writes the Liberty files through `make table` (liberty-write); `liberty` is not in ALL_TARGETS,
# where it would start a second table run beside that one
ALL_TARGETS += bench-char
TEST_TARGETS += liberty-check liberty-arc-check
EXPECT += $(foreach f,$(LIB_FILES),liberty-check/read-$(patsubst evalflop_%.lib,%,$(notdir $(f))) liberty-check/regen-$(basename $(notdir $(f)))) \
  $(addprefix liberty-check/path-,$(LIB_CELLS)) $(addprefix liberty-arc-check/,$(LIB_CELLS)) liberty-arc-check/halved-$(HALVED_CELL)-caught

$(CHARZ_LIB): $(shell find crates/charz -name '*.rs' -o -name Cargo.toml) $(SPEC)
	cargo build --release -q -p evalflop-charz --bin charz-lib

liberty-runs: $(CHARZ_LIB) $(BUILD)/pex.stamp
	@mkdir -p $(BUILD)/reports
	@flow/stagetime.sh liberty $(CHARZ_LIB) run --pex $(PEX_DIR) --out $(BUILD)/liberty/runs --data $(BUILD)/reports/lib.tsv \
	  --corners $(LIB_CORNERS) --jobs $(JOBS) $(LIB_CELLS) | tee $(BUILD)/reports/lib-run.log

# The function figures the Liberty takes from the characterisation and its setup/hold tables are
# committed beside it (views/lib/char.tsv, constraint.tsv), so `make test` can regenerate the Liberty
# without the full table run.
liberty-write: $(CHARZ_LIB)
	@cp $(BUILD)/reports/char.tsv $(LIB_DIR)/char.tsv
	@$(if $(DIV_CELLS),cp $(BUILD)/reports/divider.tsv $(LIB_DIR)/divider.tsv)
	@$(CHARZ_LIB) write --data $(BUILD)/reports/lib.tsv --char-tsv $(LIB_DIR)/char.tsv --constraints $(LIB_DIR)/constraint.tsv --divider-figures $(LIB_DIV_FIGS) \
	  --layout $(BUILD)/reports/cells-layout.tsv --libdir $(LIB_DIR)

# the cells of the Liberty and of the reports (CHAR_CELLS: the flops and the kit flops, mk/char.mk)
CONS_CELLS = $(sort $(LIB_FLOPS) $(CHAR_CELLS))
constraints: $(CHARZ_LIB) $(CHARZ_CHAR) $(BUILD)/pex.stamp
	@mkdir -p $(BUILD)/reports
	@flow/stagetime.sh constraints $(CHARZ_LIB) constraints --pex $(PEX_DIR) --out $(BUILD)/constraints \
	  --data $(BUILD)/reports/constraint-cells.tsv --corners $(LIB_CORNERS) --jobs $(JOBS) $(CONS_CELLS) | tee $(BUILD)/reports/constraint-run.log
	@flow/stagetime.sh constraints-pairs $(CHARZ_LIB) constraints --pex $(PEX_DIR) --out $(BUILD)/constraints-pairs \
	  --data $(BUILD)/reports/constraint-pairs.tsv --corners tt --points 1 --jobs $(JOBS) $$($(CHARZ_CHAR) pairs) \
	  | tee -a $(BUILD)/reports/constraint-run.log
	@$(if $(DIV_CELLS),$(MAKE) --no-print-directory divider-constraints)
	@{ cat $(BUILD)/reports/constraint-cells.tsv; tail -n +2 $(BUILD)/reports/constraint-pairs.tsv; \
	  $(if $(DIV_CELLS),tail -n +2 $(BUILD)/reports/divider-constraint.tsv &&) true; } > $(BUILD)/reports/constraint.tsv.tmp \
	  && mv $(BUILD)/reports/constraint.tsv.tmp $(BUILD)/reports/constraint.tsv && cp $(BUILD)/reports/constraint.tsv $(LIB_DIR)/constraint.tsv

# `make liberty` alone: the setup/hold come from the last `make table` run (build/reports/char.tsv)
liberty: $(CHARZ_LIB)
	@test -f $(BUILD)/reports/char.tsv || $(MAKE) --no-print-directory table
	@test -f $(BUILD)/reports/lib.tsv -a $(BUILD)/reports/lib.tsv -nt $(BUILD)/pex.stamp || $(MAKE) --no-print-directory liberty-runs
	@$(MAKE) --no-print-directory liberty-write

retention: $(CHARZ_LIB) $(BUILD)/pex.stamp
	@mkdir -p $(BUILD)/reports
	@flow/stagetime.sh retention $(CHARZ_LIB) retention --pex $(PEX_DIR) --out $(BUILD)/retention \
	  --data $(BUILD)/reports/retention.tsv --jobs $(JOBS) $(DYN_CELLS) | tee $(BUILD)/reports/retention-run.log

# the Liberty runs of make test (liberty-check and table-regen both read them): a file target, run once per
# gate (`make test` removes build/liberty/test first, see mk/char.mk)
$(LIBTEST)/lib.tsv: $(CHARZ_LIB) $(PEX_STAMP)
	@mkdir -p $(LIBTEST)
	@flow/stagetime.sh liberty-test $(CHARZ_LIB) run --pex $(PEX_DIR) --out $(LIBTEST)/runs --data $(LIBTEST)/lib.tsv \
	  --corners $(LIB_CORNERS) --jobs $(JOBS) $(LIB_CELLS) > $(LIBTEST)/run.log 2>&1; cat $(LIBTEST)/run.log

liberty-check: $(CHARZ_LIB) $(BUILD)/pex.stamp $(LIBTEST)/lib.tsv
	@mkdir -p $(BUILD)/liberty/test
	@flow/liberty/sta_check.sh $(BUILD)/liberty/test $(LIB_CELLS)
	@$(CHARZ_LIB) write --data $(BUILD)/liberty/test/lib.tsv --char-tsv $(LIB_DIR)/char.tsv --constraints $(LIB_DIR)/constraint.tsv --divider-figures $(LIB_DIV_FIGS) \
	  --layout $(BUILD)/reports/cells-layout.tsv --libdir $(BUILD)/liberty/test/lib >> $(BUILD)/liberty/test/run.log 2>&1; \
	  for f in $(notdir $(LIB_FILES)); do \
	  if diff -u $(LIB_DIR)/$$f $(BUILD)/liberty/test/lib/$$f > $(BUILD)/liberty/test/$$f.diff 2>&1; then st=pass; else st=fail; fi; \
	  flow/result.sh liberty-check regen-$${f%.lib} $$st $(BUILD)/liberty/test/$$f.diff; echo "liberty-check regen-$${f%.lib} $$st"; done

liberty-arc-check: $(CHARZ_LIB) $(BUILD)/pex.stamp
	@mkdir -p $(BUILD)/liberty/arc
	@$(CHARZ_LIB) halve --lib $(ARC_LIB) --cell $(HALVED_CELL) --to $(BUILD)/liberty/arc/halved.lib
	@lib=$(ARC_LIB); here=$$(flow/liberty/in_lib.sh in $$lib $(LIB_CELLS)); \
	  out=$$(flow/liberty/in_lib.sh out $$lib $(LIB_CELLS)); \
	  flow/stagetime.sh liberty-arc-check $(CHARZ_LIB) check --pex $(PEX_DIR) --out $(BUILD)/liberty/arc/runs --jobs $(JOBS) \
	  --lib $$lib --lib $(BUILD)/liberty/arc/halved.lib $$here > $(BUILD)/liberty/arc/check.txt; \
	  for c in $$here; do \
	  if grep -q "^$$c pass $(LIB_DIR)/" $(BUILD)/liberty/arc/check.txt; then st=pass; else st=fail; fi; \
	  flow/result.sh liberty-arc-check $$c $$st $(BUILD)/liberty/arc/check.txt; done; \
	  for c in $$out; do \
	  if flow/dont_use.sh $$c $$lib >> $(BUILD)/liberty/arc/check.txt 2>&1; then st=pass; else st=fail; fi; \
	  flow/result.sh liberty-arc-check $$c $$st $(BUILD)/liberty/arc/check.txt; done; \
	  if grep -q "^$(HALVED_CELL) fail $(BUILD)/liberty/arc/halved.lib" $(BUILD)/liberty/arc/check.txt; then st=pass; else st=fail; fi; \
	  flow/result.sh liberty-arc-check halved-$(HALVED_CELL)-caught $$st $(BUILD)/liberty/arc/check.txt; \
	  grep -v "halved.lib" $(BUILD)/liberty/arc/check.txt; grep "^$(HALVED_CELL) .*halved.lib" $(BUILD)/liberty/arc/check.txt; \
	  echo "halved copy ($(HALVED_CELL) cell_rise x 0.5) caught: $$st"

BENCH_CELL ?= evf_tspc_1
bench-char: $(CHARZ_LIB) $(BUILD)/pex.stamp
	@mkdir -p $(BUILD)/bench-char
	@$(CHARZ_LIB) bench --pex $(PEX_DIR) --out $(BUILD)/bench-char --cell $(BENCH_CELL) --to reports/bench-char.md
