# Parasitic extraction (Magic, C-only) and the post-layout functional check (issue 4).
#   make pex         build/pex/<cell>.spice for every library cell (from build/gds/<cell>.gds,
#                    made by `make cells`) and for the kit flops (from the kit GDS);
#                    build/reports/pex.tsv (cell, MOSFETs, capacitors, extraction seconds)
#   make postlayout  one ngspice transient per flop and characterised corner (tt, ss) on the extracted
#                    netlist against the Verilog model in Icarus; build/reports/postlayout.tsv
# the kit flops: the reference flop of the specification (flow.kit_flop) and the kit's flop with QN
KIT_FLOPS := $(SPEC_KIT_FLOP) sg13g2_dfrbp_1
KIT_GDS := $(KIT)/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
PEX_CELLS := $(CELLS) $(KIT_FLOPS)
PEX_NETLISTS := $(addprefix $(PEX_DIR)/,$(addsuffix .spice,$(PEX_CELLS)))
PL_CORNERS ?= $(call csv,$(SPEC_CHARACTERISED_CORNERS))

.PHONY: pex pex-netlists postlayout
ALL_TARGETS += pex
TEST_TARGETS += postlayout
PL_ITEMS = $(foreach c,$(FLOP_CELLS) $(KIT_FLOPS),$(foreach k,$(subst $(comma), ,$(PL_CORNERS)),$(c)-$(k)))
EXPECT += $(addprefix postlayout/,$(PL_ITEMS))

# One extraction pass, made once per make run (every check that reads extracted netlists depends on
# the stamp, never on a sub-make of its own: two sub-makes would lay out and extract the same cells at
# the same time and write each other's files). It never stops the build: a cell whose layout is missing
# shows up in its checks' results rather than blocking the others; `make pex` fails if any is missing.
$(PEX_STAMP): $(CELLS_STAMP) flow/magic/extract.tcl flow/magic/extract.sh
	-@flow/stagetime.sh pex $(MAKE) --no-print-directory -k pex-netlists
	@mkdir -p $(BUILD)/reports $(PEX_DIR)
	@{ printf 'cell\tmosfets\tcapacitors\textract_s\n'; for c in $(PEX_CELLS); do \
	  cat $(PEX_DIR)/$$c.pex.tsv 2>/dev/null || printf '%s\t-\t-\tmissing\n' $$c; done; } > $(BUILD)/reports/pex.tsv
	@touch $@

# made in the gate's first pass: a check whose prerequisite is still being made when make -j first walks
# the goals waits for the end of that walk, and regen-char (the longest job) started 1734 s into a 2-core run
TEST_PREP += $(PEX_STAMP)
pex: $(PEX_STAMP)
	@column -t -s $$'\t' $(BUILD)/reports/pex.tsv
	@! grep -q missing $(BUILD)/reports/pex.tsv

pex-netlists: $(PEX_NETLISTS)

$(PEX_DIR)/%.spice: $(BUILD)/gds/%.gds flow/magic/extract.tcl flow/magic/extract.sh
	flow/magic/extract.sh $< $* $(PEX_DIR)

$(addprefix $(PEX_DIR)/,$(addsuffix .spice,$(KIT_FLOPS))): $(PEX_DIR)/%.spice: flow/magic/extract.tcl flow/magic/extract.sh
	flow/magic/extract.sh $(KIT_GDS) $* $(PEX_DIR)

$(CHARZ_PL): $(shell find crates/charz -name '*.rs' -o -name Cargo.toml) $(SPEC)
	cargo build --release -q -p evalflop-charz --bin charz-postlayout

# Extraction runs first (a cell without GDS/netlist still gets its failing result line);
# every flop x corner writes one result.
postlayout: $(CHARZ_PL) $(PEX_STAMP)
	@mkdir -p $(BUILD)/reports
	@flow/stagetime.sh postlayout $(CHARZ_PL) --pex $(PEX_DIR) --out $(BUILD)/postlayout \
	  --report $(BUILD)/reports/postlayout.tsv --verilog verilog/evalflop.v --corners $(PL_CORNERS) \
	  --jobs $(JOBS) $(FLOP_CELLS) $(KIT_FLOPS) || { for i in $(PL_ITEMS); do \
	  flow/result.sh postlayout $$i fail $(BUILD)/reports/postlayout.tsv; done; exit 1; }
	@tail -n +2 $(BUILD)/reports/postlayout.tsv | while IFS=$$'\t' read -r cell corner cyc skip mis rest; do \
	  st=$$(printf '%s\n' "$$rest" | cut -f7); rep=$$(printf '%s\n' "$$rest" | cut -f8); \
	  flow/result.sh postlayout $$cell-$$corner $$st $$rep; done
	@column -t -s $$'\t' $(BUILD)/reports/postlayout.tsv | cut -c1-150
