# Layout of every cell from its hand-written CDL (evalflop cells), the library LEF, and the cell table.
#   make cells   build/gds/<cell>.gds for every cdl/evf_*.cdl, build/reports/cells-layout.tsv
#   make lef     views/lef/evalflop.lef regenerated from the layout (committed)
#   make test    layout-check (every CDL gave a layout), lef-check (committed LEF equals the regenerated
#                one; every LEF pin equals its pin shapes; the cases of tests/cases/lef/cases.tsv: pins moved
#                or shrunk by one grid step caught, their 0 nm twins passing, missing or cut inputs errors
#                naming the file), cells-table
LEF_COMMITTED := views/lef/evalflop.lef

.PHONY: cells lef layout-check lef-check cells-table
ALL_TARGETS += cells lef

cells: $(CELLS_STAMP)
# One run lays out all cells on all cores; a cell that fails is reported by layout-check, and the
# others still get built, so the stamp is made whatever the exit status.
# Prerequisites are the generator's sources, not its binary: `cargo test` may relink the binary
# mid-run, and a layout rewritten then would pull the GDS from under the running checks.
LAYOUT_SOURCES := $(shell find crates/geom crates/gds crates/tech crates/cells crates/views crates/netlist crates/cli -name '*.rs' -o -name Cargo.toml)
$(CELLS_STAMP): $(LAYOUT_SOURCES) $(wildcard cdl/*.cdl) tech/sg13g2_row.toml | $(EVALFLOP)
	@mkdir -p $(BUILD)/reports
	@flow/stagetime.sh layout $(EVALFLOP) cells --out $(BUILD) > $(BUILD)/reports/layout.log 2>&1; \
	  cat $(BUILD)/reports/layout.log; touch $@
$(BUILD)/gds/%.gds: $(CELLS_STAMP)
	@test -f $@ || { echo "no layout for $* (see $(BUILD)/reports/layout.log)"; exit 1; }
$(BUILD)/lef/evalflop.lef: $(CELLS_STAMP)

lef: $(BUILD)/lef/evalflop.lef
	@cp $< $(LEF_COMMITTED)

TEST_TARGETS += layout-check lef-check cells-table
LEF_CASES := tests/cases/lef/cases.tsv
# check/name of every row of the cases list (comments and the header left out)
EXPECT += $(addprefix layout/,$(CELLS)) lef/committed-equals-regenerated lef/pins-on-layout \
  $(shell awk -F'\t' 'substr($$1, 1, 1) != "\#" && NF > 1 && $$1 != "name" {print $$2 "/" $$1}' $(LEF_CASES))
layout-check: $(CELLS_STAMP)
	@for c in $(CELLS); do \
	  if grep -q "^$$c	" $(BUILD)/reports/cells-layout.tsv; then flow/result.sh layout $$c pass $(BUILD)/reports/layout.log; \
	  else flow/result.sh layout $$c fail $(BUILD)/reports/layout.log; fi; done

lef-check: $(CELLS_STAMP)
	@mkdir -p $(BUILD)/reports/lef
	@if diff -u $(LEF_COMMITTED) $(BUILD)/lef/evalflop.lef > $(BUILD)/reports/lef/diff.txt; then \
	  flow/result.sh lef committed-equals-regenerated pass $(BUILD)/reports/lef/diff.txt; \
	else flow/result.sh lef committed-equals-regenerated fail $(BUILD)/reports/lef/diff.txt; fi
	@if $(EVALFLOP) lef-check $(BUILD)/lef/evalflop.lef $(BUILD)/gds/*.gds > $(BUILD)/reports/lef/pins.txt; then \
	  flow/result.sh lef pins-on-layout pass $(BUILD)/reports/lef/pins.txt; \
	else flow/result.sh lef pins-on-layout fail $(BUILD)/reports/lef/pins.txt; fi
	@# The check's cases (tests/cases/lef/cases.tsv): damaged copies of the generated LEF (a pin moved one grid
	@# step each way, a pin shrunk by one), each caught; their twins (offset 0) passing; a missing or cut LEF or
	@# GDS an error naming the file.
	@python3 tests/cases/lef/run.py --cases $(LEF_CASES) --lef $(BUILD)/lef/evalflop.lef --gds-dir $(BUILD)/gds \
	  --evalflop $(EVALFLOP) --out $(BUILD)/lef-cases

# The cell table joins the layout facts with the DRC and LVS results (run after them).
cells-table: $(CELLS_STAMP) drc-batch $(addprefix lvs-cell-,$(CELLS))
	@flow/cells_table.sh $(BUILD)/reports > $(BUILD)/reports/cells.tsv; column -t -s $$'\t' $(BUILD)/reports/cells.tsv

# Two builds give byte-identical GDS: lay every cell out again into a second folder and compare.
TEST_TARGETS += gds-determinism
EXPECT += $(addprefix gds-determinism/,$(CELLS))
.PHONY: gds-determinism
gds-determinism: $(CELLS_STAMP)
	@rm -rf $(BUILD)/again; mkdir -p $(BUILD)/again
	@$(EVALFLOP) cells --out $(BUILD)/again > $(BUILD)/again/layout.log 2>&1; \
	for f in $(BUILD)/gds/*.gds; do c=$$(basename $$f .gds); \
	  if cmp -s $$f $(BUILD)/again/gds/$$c.gds; then flow/result.sh gds-determinism $$c pass $(BUILD)/again/layout.log; \
	  else flow/result.sh gds-determinism $$c fail $(BUILD)/again/layout.log; fi; done
