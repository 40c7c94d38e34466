# Sizing sweep and the comparison at equal clock-to-Q (issue 6).
#   make sweep   every flop topology at drive 1 scaled by SWEEP_FACTORS (all device widths of the cell
#                times one factor, 0.005 um grid, 0.30 um floor), laid out (evalflop cells) and extracted
#                (Magic) under build/sweep/, the PRBS7 energy + clock-to-Q deck of `make table` at tt
#                on every variant and on the kit flop of the specification (flow.kit_flop: the target),
#                decks in parallel;
#                writes reports/sweep.md (committed) and build/sweep/energy_vs_tcq.{svg,png};
#                stage wall times in build/sweep/wall.txt
SWEEP_TOPOS := evf_tspc_1 evf_tspcs_1 evf_tspcr_1 evf_etspc_1 evf_etspcf_1 evf_c2mos_1
SWEEP_FACTORS ?= 0.5,0.6,0.7,0.85,1,1.4,2
SWEEP_KIT := $(SPEC_KIT_FLOP)
SWEEP_DIR := $(BUILD)/sweep
CHARZ_SWEEP := target/release/charz-sweep

.PHONY: sweep
ALL_TARGETS += sweep

$(CHARZ_SWEEP): $(shell find crates/charz -name '*.rs' -o -name Cargo.toml) $(SPEC)
	cargo build --release -q -p evalflop-charz --bin charz-sweep

# One recipe: the variant list is only known after `variants`; extraction runs one Magic per core.
sweep: $(CHARZ_SWEEP) $(EVALFLOP) $(PEX_DIR)/$(SWEEP_KIT).spice $(addprefix cdl/,$(addsuffix .cdl,$(SWEEP_TOPOS)))
	@rm -rf $(SWEEP_DIR); mkdir -p $(SWEEP_DIR)
	@t0=$$(date +%s.%N); \
	$(CHARZ_SWEEP) variants --cdl-dir cdl --out $(SWEEP_DIR)/cdl --factors $(SWEEP_FACTORS) $(SWEEP_TOPOS) > $(SWEEP_DIR)/variants.txt; \
	t1=$$(date +%s.%N); \
	flow/stagetime.sh sweep-layout $(EVALFLOP) cells --cdl-dir $(SWEEP_DIR)/cdl --out $(SWEEP_DIR) > $(SWEEP_DIR)/layout.log 2>&1; \
	grep -h 'no routable\|error' $(SWEEP_DIR)/layout.log | sed 's/^/layout failed: /' > $(SWEEP_DIR)/layout-failed.txt; cat $(SWEEP_DIR)/layout-failed.txt; \
	t2=$$(date +%s.%N); \
	for v in $$(cat $(SWEEP_DIR)/variants.txt); do test -f $(SWEEP_DIR)/gds/$$v.gds && echo $$v; done | \
	xargs -P $(JOBS) -I{} sh -c 'flow/magic/extract.sh $(SWEEP_DIR)/gds/{}.gds {} $(SWEEP_DIR)/pex || echo "extraction of {} failed"'; \
	t3=$$(date +%s.%N); \
	$(CHARZ_SWEEP) run --pex $(SWEEP_DIR)/pex --kit-pex $(PEX_DIR) --kit $(SWEEP_KIT) --out $(SWEEP_DIR)/sim \
	  --tsv $(SWEEP_DIR)/sweep.tsv --jobs $(JOBS) $$(cat $(SWEEP_DIR)/variants.txt) | tee $(SWEEP_DIR)/run.log; \
	t4=$$(date +%s.%N); \
	awk -v a=$$t0 -v b=$$t1 -v c=$$t2 -v d=$$t3 -v e=$$t4 -v n=$$(wc -l < $(SWEEP_DIR)/variants.txt) -v p=$$(nproc) -v j=$(JOBS) \
	  'BEGIN{printf "sweep: %d variants; layout %.1f s, extraction %.1f s, ngspice %.1f s, total %.1f s wall on %s cores (JOBS=%s)\n", n, c-b, d-c, e-d, e-a, p, j}' \
	  | tee $(SWEEP_DIR)/wall.txt
	@$(CHARZ_SWEEP) report --tsv $(SWEEP_DIR)/sweep.tsv --areas $(SWEEP_DIR)/reports/cells-layout.tsv \
	  --clamped $(SWEEP_DIR)/cdl/clamped.tsv --anchor $(SWEEP_KIT) --md reports/sweep.md --svg $(SWEEP_DIR)/energy_vs_tcq.svg
	@convert -density 110 $(SWEEP_DIR)/energy_vs_tcq.svg $(SWEEP_DIR)/energy_vs_tcq.png 2>/dev/null \
	  && echo "wrote $(SWEEP_DIR)/energy_vs_tcq.png" || echo "no PNG (ImageMagick convert failed); SVG at $(SWEEP_DIR)/energy_vs_tcq.svg"

# reports/comparison.md (make table) takes its equal-delay section from reports/sweep.md: sweep first.
table: sweep
