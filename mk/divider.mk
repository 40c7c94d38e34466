# The dual-modulus divider's benches on its extracted netlist (crates/charz/src/divider.rs, charz-divider; the
# bench constants are [bench.divider] of the specification):
#   make divider-check    (test) function at each characterised corner against the cell's Verilog model in Icarus:
#                         every sampled Q, output periods of 4 and 5 input periods as MC says, MC changes taking
#                         effect within the stated output periods, Q beyond 10 %/90 % of the supply;
#                         build/reports/divider-check.tsv, per corner build/divider/check/<cell>/<corner>/report.txt
#   make divider-damage   (test) damaged copies of the layout, each extracted and run through divider-check at the
#                         first characterised corner, must fail it: MC cut off its gates (every contact between MC's
#                         Metal1 and the poly removed, the gates float) and MC's port moved onto the inner net
#                         $(DIV_SWAP_NET), whose label goes on MC's old net (flow/klayout/damage.py cutpin, movepin)
#   make divider-figures  highest input frequency in each modulus at tt and ss of the cell and of the same divider
#                         from kit cells (three flow.kit_flop, the kit gates of bench.divider, each extracted by
#                         flow/magic/extract.sh), the energy per input cycle of both in each modulus at the block
#                         input rate (bench.divider.block_input_period_ps) and at that highest input frequency, the
#                         output duty cycle at the block input rate, the cell's minimum CK pulse widths (high, low)
#                         at tt and ss, and its lowest input frequency that keeps state at the retention corner:
#                         build/reports/divider.tsv (make table runs it; the reports take it; liberty-write copies
#                         it to views/lib/divider.tsv, committed, where the Liberty writer reads the pulse widths)
#   make divider-constraints  the cell's MC setup/hold tables over MC x CK pin transition against the rising CK edge
#                         whose sample of MC decides the count, at tt and ss (charz-divider constraints):
#                         build/reports/divider-constraint.tsv, rows of the constraint TSV (pin MC); `make
#                         constraints` runs it and appends the rows to build/reports/constraint.tsv and
#                         views/lib/constraint.tsv. Not repeated by `make test`
#   make test             measures the figures again into build/regen/divider.tsv (stage regen-divider); table-regen
#                         writes comparison.md and datasheet.md from it and compares them byte for byte, and
#                         views/lib/divider.tsv with it
#   make divider-rate-check  (test) the gate divider-rate: from build/regen/divider.tsv, the cell's highest input
#                         frequency at bench.divider.rate_corner (the lower modulus figure) at least
#                         limit.divider_rate_margin x 1 / block_input_period (flow/divider_rate.py); then the
#                         cases of tests/cases/divider_rate/ (the figure at the limit and one last digit below it,
#                         in either modulus, a figure missing or not measured, a garbled or missing file) must
#                         give their stated verdicts (their figures are written for the specification's block
#                         input period and margin)
# The divider cells: DIV_CELLS of the top Makefile (the CDL files with the ports CK MC Q VDD VSS).
CHARZ_DIV := target/release/charz-divider
# the Verilog model of the divider cells (module = cell name)
DIV_VERILOG ?= verilog/evalflop.v
# the kit gates of the kit-cell divider, extracted from the kit GDS as the kit flops are (mk/pex.mk)
DIV_KIT_PEX := $(BUILD)/divider/kitpex
DIV_KIT_NETLISTS := $(addprefix $(DIV_KIT_PEX)/,$(addsuffix .spice,$(SPEC_DIVIDER_KIT_GATES)))
DIV_CORNERS = $(call csv,$(SPEC_CHARACTERISED_CORNERS))
DIV_ITEMS = $(foreach c,$(DIV_CELLS),$(foreach k,$(SPEC_CHARACTERISED_CORNERS),$(c)-$(k)))
# the inner net the swapped copy puts the MC port on (the node between ff3's parallel pull-ups and its clocked one)
DIV_SWAP_NET ?= x3a
DIV_DAMAGE := mc-cut mc-swap
DIV_DAMAGE_CORNER = $(firstword $(SPEC_CHARACTERISED_CORNERS))

.PHONY: divider-check divider-damage divider-figures divider-constraints divider-rate-check
TEST_TARGETS += $(if $(DIV_CELLS),divider-check divider-damage divider-rate-check)
EXPECT += $(addprefix divider/,$(DIV_ITEMS)) $(foreach c,$(DIV_CELLS),$(foreach k,$(DIV_DAMAGE),damage/div-$(k)-$(c)))
DIV_RATE_CASES := $(sort $(notdir $(patsubst %/expect,%,$(wildcard tests/cases/divider_rate/*/expect))))
EXPECT += $(if $(DIV_CELLS),$(addprefix divider-rate/,$(DIV_CELLS)) $(addprefix divider-rate-case/,$(DIV_RATE_CASES)))

$(CHARZ_DIV): $(shell find crates/charz -name '*.rs' -o -name Cargo.toml) $(SPEC)
	cargo build --release -q -p evalflop-charz --bin charz-divider

$(DIV_KIT_NETLISTS): $(DIV_KIT_PEX)/%.spice: flow/magic/extract.tcl flow/magic/extract.sh
	@flow/magic/extract.sh $(KIT_GDS) $* $(DIV_KIT_PEX)

# one result per cell and corner from the report (a run that cannot start fails every item)
divider-check: $(CHARZ_DIV) $(PEX_STAMP)
	@mkdir -p $(BUILD)/reports
	@flow/stagetime.sh divider-check $(CHARZ_DIV) check --pex $(PEX_DIR) --out $(BUILD)/divider/check \
	  --report $(BUILD)/reports/divider-check.tsv --verilog $(DIV_VERILOG) --corners $(DIV_CORNERS) --jobs $(JOBS) \
	  $(DIV_CELLS) || { for i in $(DIV_ITEMS); do flow/result.sh divider $$i fail $(BUILD)/reports/divider-check.tsv; done; exit 1; }
	@tail -n +2 $(BUILD)/reports/divider-check.tsv | while IFS=$$'\t' read -r cell corner rest; do \
	  st=$$(printf '%s\n' "$$rest" | cut -f12); rep=$$(printf '%s\n' "$$rest" | cut -f13); \
	  flow/result.sh divider $$cell-$$corner $$st $$rep; done
	@column -t -s $$'\t' $(BUILD)/reports/divider-check.tsv | cut -c1-200

# the damaged layout copies (their log's first line says each is a deliberate test bug)
$(BUILD)/damage/%_div-mc-cut.gds: $(CELLS_STAMP) $(KL)/damage.py
	@mkdir -p $(@D); $(KPY) $(KL)/damage.py cutpin $(CELL_GDS_DIR)/$*.gds $* $@ MC $(BUILD)/nets/$*.tsv > $@.log && cat $@.log
$(BUILD)/damage/%_div-mc-swap.gds: $(CELLS_STAMP) $(KL)/damage.py
	@mkdir -p $(@D); $(KPY) $(KL)/damage.py movepin $(CELL_GDS_DIR)/$*.gds $* $@ MC $(DIV_SWAP_NET) $(BUILD)/nets/$*.tsv > $@.log && cat $@.log
# caught = the copy was extracted and simulated (samples compared against the model) and the check failed on
# its function: samples that no copy of the model gives, or output periods of the wrong length
divider-damage: $(CHARZ_DIV) $(foreach c,$(DIV_CELLS),$(foreach k,$(DIV_DAMAGE),$(BUILD)/damage/$(c)_div-$(k).gds))
	@for c in $(DIV_CELLS); do for k in $(DIV_DAMAGE); do d=$(BUILD)/damage/div-$$k-$$c; rm -rf $$d; mkdir -p $$d/pex; \
	  flow/magic/extract.sh $(BUILD)/damage/$${c}_div-$$k.gds $$c $$d/pex > $$d/extract.log 2>&1; \
	  flow/stagetime.sh "divider-damage $$k $$c" $(CHARZ_DIV) check --pex $$d/pex --out $$d/check --report $$d/check.tsv \
	    --verilog $(DIV_VERILOG) --corners $(DIV_DAMAGE_CORNER) --jobs 1 $$c > $$d/run.log 2>&1; \
	  if awk -F'\t' 'NR > 1 && $$14 == "fail" && $$3 > 0 && $$6 > 0 && ($$4 > 0 || $$10 > 0) {f = 1} END {exit !f}' $$d/check.tsv 2>/dev/null; \
	  then st=pass; else st=fail; fi; flow/result.sh damage div-$$k-$$c $$st $$d/check.tsv; \
	  echo "damage div-$$k-$$c (caught by divider-check): $$st ($$(head -c 300 $$d/run.log))"; done; done

DIV_FIG_ARGS = --pex $(PEX_DIR) --kit-pex $(DIV_KIT_PEX) --jobs $(JOBS) $(DIV_CELLS)
divider-figures: $(CHARZ_DIV) $(PEX_STAMP) $(DIV_KIT_NETLISTS)
	@mkdir -p $(BUILD)/reports
	@flow/stagetime.sh divider-figures $(CHARZ_DIV) measure --out $(BUILD)/divider/figures --data $(BUILD)/reports/divider.tsv \
	  $(DIV_FIG_ARGS) | tee $(BUILD)/reports/divider-run.log

# make test: the figures again (a plain file target: make test removes build/regen first), read by table-regen
$(REGEN)/divider.tsv: $(CHARZ_DIV) $(PEX_STAMP) $(DIV_KIT_NETLISTS)
	@mkdir -p $(REGEN)
	@flow/stagetime.sh regen-divider $(CHARZ_DIV) measure --out $(REGEN)/divider --data $@ $(DIV_FIG_ARGS) \
	  > $(REGEN)/divider-run.log 2>&1; cat $(REGEN)/divider-run.log
table-regen: $(if $(DIV_CELLS),$(REGEN)/divider.tsv)

# the MC setup/hold tables (not in make test; `make constraints` appends their rows to the constraint TSV)
divider-constraints: $(CHARZ_DIV) $(PEX_STAMP)
	@mkdir -p $(BUILD)/reports
	@set -o pipefail; flow/stagetime.sh divider-constraints $(CHARZ_DIV) constraints --pex $(PEX_DIR) --out $(BUILD)/divider/constraints \
	  --data $(BUILD)/reports/divider-constraint.tsv --corners $(DIV_CORNERS) --jobs $(JOBS) $(DIV_CELLS) \
	  | tee $(BUILD)/reports/divider-constraint-run.log

# the gate divider-rate on the figures of this make test, then its cases (the cell evf_demodiv_1 of their files)
divider-rate-check: $(REGEN)/divider.tsv
	@mkdir -p $(BUILD)/divider/rate; rep=$(BUILD)/divider/rate/regen.txt; \
	  python3 flow/divider_rate.py --figures $(REGEN)/divider.tsv $(DIV_CELLS) > $$rep 2>&1; \
	  for c in $(DIV_CELLS); do if grep -q "^divider-rate/$$c pass:" $$rep; then st=pass; else st=fail; fi; \
	  flow/result.sh divider-rate $$c $$st $$rep; done; cat $$rep
	@for c in $(DIV_RATE_CASES); do d=tests/cases/divider_rate/$$c; rep=$(BUILD)/divider/rate/$$c.txt; \
	  python3 flow/divider_rate.py --figures $$d/divider.tsv evf_demodiv_1 > $$rep 2>&1; rc=$$?; \
	  exp=$$(cat $$d/expect); case "$$exp" in \
	    pass) [ $$rc = 0 ] && grep -q "^divider-rate/evf_demodiv_1 pass:" $$rep ;; \
	    fail) [ $$rc = 1 ] && grep -q "^divider-rate/evf_demodiv_1 fail:" $$rep ;; \
	    "exit 2") [ $$rc = 2 ] && grep -q "^divider_rate: .*divider.tsv" $$rep ;; \
	    *) echo "$$d/expect: not pass, fail or exit 2" >> $$rep; false ;; \
	  esac; if [ $$? = 0 ]; then st=pass; else st=fail; fi; \
	  flow/result.sh divider-rate-case $$c $$st $$rep; echo "divider-rate case $$c ($$exp, exit $$rc): $$st"; done
