# Kit-derived row template and the KLayout check pipeline: DRC (cells, 4x2 arrays, mixed row with kit
# cells, and the DRC cases at the rule limit), LVS, XOR against the kit cells, damaged copies. Scripts:
# flow/klayout/*.py (run with $PYTHON_EXE).
# Every layout is its own make target so `make -j` runs them in parallel.
#   make drc | lvs | xor-check | damage-check | template-check
#   one item: make drc-cell-evf_inv_1, drc-array-evf_inv_1, drc-mixed, lvs-cell-evf_inv_1, xor-cell-evf_inv_1
# Reports: build/reports/drc.tsv, drc-case.tsv, lvs.tsv, xor.tsv, damage.tsv (+ per-layout files in
# build/reports/*/); the DRC cases with their rule, limit and value: build/drc-cases/cases.tsv.
KL := flow/klayout
KPY := $(PYTHON_EXE)
ROW_TOML := tech/sg13g2_row.toml
# where the cell GDS and CDL come from (override only to try the pipeline on stand-ins)
CELL_GDS_DIR ?= $(BUILD)/gds
CELL_CDL_DIR ?= cdl
# the good cell the damaged copy of the LVS (the only contact of a gate removed) is made from
DAMAGE_CELL ?= $(firstword $(filter evf_inv_1,$(CELLS)) $(CELLS))

# ---------------------------------------------------------------- row template
.PHONY: row-template template-check
row-template:
	$(KPY) $(KL)/measure_row.py $(ROW_TOML)

# template-check: the kit measured again (the former measurement removed first, so a failed one never leaves an
# old TOML to compare), then compared with the committed template byte for byte (flow/template_compare.py: a
# missing or garbled committed file is an error naming it). Then the cases of tests/cases/template/cases.tsv
# (tests/cases/template/run.py): a kit GDS, LEF or tech LEF missing, cut or garbled must stop measure_row.py
# with an error naming the file and no TOML written, beside intact copies that measure as the kit; the
# committed template missing, cut, garbled or one value off must fail the comparison beside an intact copy.
TEMPLATE_CASES := tests/cases/template/cases.tsv
TEST_TARGETS += template-check
EXPECT += template/sg13g2_row \
  $(shell awk -F'\t' 'substr($$1, 1, 1) != "\#" && NF > 1 && $$1 != "name" {print $$2 "/" $$1}' $(TEMPLATE_CASES))
template-check:
	@mkdir -p $(BUILD)/template
	@rm -f $(BUILD)/template/sg13g2_row.toml $(BUILD)/template/sg13g2_row.toml.tmp
	@st=fail; rep=$(BUILD)/template/diff.txt; \
	if flow/stagetime.sh template $(KPY) $(KL)/measure_row.py $(BUILD)/template/sg13g2_row.toml 2> $(BUILD)/template/measure.log; then \
	  if python3 flow/template_compare.py $(ROW_TOML) $(BUILD)/template/sg13g2_row.toml > $$rep 2>&1; then st=pass; fi; \
	else rep=$(BUILD)/template/measure.log; fi; \
	flow/result.sh template sg13g2_row $$st $$rep; \
	python3 tests/cases/template/run.py --cases $(TEMPLATE_CASES) --kpy $(KPY) --committed $(ROW_TOML) \
	  --measured $(BUILD)/template/sg13g2_row.toml --out $(BUILD)/template-cases; cases=$$?; \
	if [ $$st != pass ]; then tail -3 $$rep; echo "template-check: $(ROW_TOML) does not equal the kit measurement, see $$rep"; exit 1; fi; \
	exit $$cases

# ---------------------------------------------------------------- DRC
# The gate runs every cell and every 4x2 array in one kit run (drc.py --batch: layouts side by side,
# further apart than any rule reaches, markers given back to their layout) and the mixed row in another;
# the kit deck loads in ~30 s, so one run per layout cost 63 loads. drc-cell-X / drc-array-X run one alone.
# The DRC cases ride in the same kit run (drc.py --case): copies of a good cell with one deliberate
# change (flow/klayout/drc_cases.py, listed in tests/cases/drc/cases.tsv), each recorded as drc-case/NAME:
# for Metal1, GatPoly and Activ a space and a width one grid step (5 nm) under the kit rule, each beside
# its twin exactly at the rule; the Activ enclosure of a Cont 5 nm short and at the rule; a GDS that does
# not exist and one cut in half, each of which must fail by name with the rest of the batch judged. The
# report cases give the batch's judgement a kit report cut in half and one holding a marker without a
# position: no layout may then pass (no kit run).
DRC_CELL := $(addprefix drc-cell-,$(CELLS))
DRC_ARRAY := $(addprefix drc-array-,$(CELLS))
DRC_MIXED := $(if $(CELLS),drc-mixed)
ARRAY_GDS := $(addprefix $(BUILD)/arrays/array_,$(addsuffix .gds,$(CELLS)))
DRC_CASES_TSV := tests/cases/drc/cases.tsv
DRC_CASE_DIR := $(BUILD)/drc-cases
# the case list's columns: name cell layer kind rule offset_nm expect (lines starting with # are notes)
drc_cases_where = $(shell awk -F'\t' 'NR > 1 && $$1 !~ /^\#/ && $(1) {print $$1}' $(DRC_CASES_TSV))
DRC_CASES := $(call drc_cases_where,$$4 !~ /^report-/)
DRC_CASE_COPIES := $(call drc_cases_where,$$4 !~ /^report-/ && $$4 != "missing")
DRC_CASE_MISSING := $(call drc_cases_where,$$4 == "missing")
DRC_REPORT_CASES := $(call drc_cases_where,$$4 ~ /^report-/)
ifeq ($(DRC_CASES),)
$(error $(DRC_CASES_TSV): no DRC case listed (name cell layer kind rule offset_nm expect))
endif
DRC_CASE_GDS := $(addprefix $(DRC_CASE_DIR)/,$(addsuffix .gds,$(DRC_CASE_COPIES)))
DRC_CASE_ARGS = $(shell awk -F'\t' 'NR > 1 && $$1 !~ /^\#/ && $$4 !~ /^report-/ \
  {printf " --case %s=$(DRC_CASE_DIR)/%s.gds:%s:%s", $$1, $$1, $$2, $$7}' $(DRC_CASES_TSV))
.PHONY: drc drc-batch drc-report-cases $(DRC_CELL) $(DRC_ARRAY) drc-mixed
TEST_TARGETS += drc
EXPECT += $(addprefix drc/,$(CELLS) $(addprefix array_,$(CELLS)) $(if $(CELLS),mixed))
EXPECT += $(addprefix drc-case/,$(DRC_CASES) $(DRC_REPORT_CASES))
drc: drc-batch drc-report-cases $(DRC_MIXED)
	@r=0; $(KPY) $(KL)/report.py drc $(CELLS) $(addprefix array_,$(CELLS)) $(if $(CELLS),mixed) || r=1; \
	  $(KPY) $(KL)/report.py drc-case $(DRC_CASES) $(DRC_REPORT_CASES) $(LVS_DRC_CASES) || r=1; exit $$r

# A cell without layout gets a failing result here instead of stopping the other checks.
NO_GDS = { echo "$(1) $*: no layout, see $(BUILD)/reports/layout.log"; flow/result.sh $(1) $(2) fail $(BUILD)/reports/layout.log; }
# an array of a cell without layout is not made, nor a case copy that cannot be made (drc_cases.py names
# it); the batch then records that layout as missing. The missing-input case's path is never made.
# The layout copies of the LVS cases with one gate's W or L one grid step off (and their twins) ride here
# too, expected clean: DRC, the check before LVS, passes them (mk/lvs_cases.mk).
drc-batch: $(CELLS_STAMP) $(BUILD)/lvs-cases/copies.stamp
	@-$(MAKE) --no-print-directory -k -s $(ARRAY_GDS) 2>/dev/null
	@-$(MAKE) --no-print-directory -k -s $(DRC_CASE_GDS)
	@rm -f $(addprefix $(DRC_CASE_DIR)/,$(addsuffix .gds,$(DRC_CASE_MISSING)))
	@flow/stagetime.sh "drc batch cells+arrays" $(KPY) $(KL)/drc.py --batch cells_arrays \
	  $(foreach c,$(CELLS),$(c)=$(CELL_GDS_DIR)/$(c).gds:$(c) array_$(c)=$(BUILD)/arrays/array_$(c).gds:array_$(c)) \
	  $(DRC_CASE_ARGS) $(LVS_DRC_CASE_ARGS)
	@$(KPY) $(KL)/drc_cases.py table $(DRC_CASE_DIR)/cases.tsv
$(DRC_CASE_DIR)/%.gds: $(DRC_CASES_TSV) $(KL)/drc_cases.py $(KL)/checklib.py $(CELLS_STAMP)
	@$(KPY) $(KL)/drc_cases.py make $* $@ --gds-dir $(CELL_GDS_DIR)
drc-report-cases: $(CELLS_STAMP)
	@mkdir -p $(DRC_CASE_DIR); for c in $(DRC_REPORT_CASES); do $(KPY) $(KL)/drc_cases.py report $$c $(DRC_CASE_DIR)/$$c --gds-dir $(CELL_GDS_DIR) \
	  > $(DRC_CASE_DIR)/$$c.log 2>&1 || { cat $(DRC_CASE_DIR)/$$c.log; flow/result.sh drc-case $$c fail $(DRC_CASE_DIR)/$$c.log; }; \
	  tail -1 $(DRC_CASE_DIR)/$$c.log; done
$(DRC_CELL): drc-cell-%: $(CELLS_STAMP)
	@if [ -f $(CELL_GDS_DIR)/$*.gds ]; then flow/stagetime.sh "drc $*" $(KPY) $(KL)/drc.py $* $(CELL_GDS_DIR)/$*.gds $*; \
	else $(call NO_GDS,drc,$*); fi

$(BUILD)/arrays/array_%.gds: $(CELL_GDS_DIR)/%.gds $(KL)/arrays.py
	@$(KPY) $(KL)/arrays.py array $* $< $@
$(DRC_ARRAY): drc-array-%: $(CELLS_STAMP)
	@if [ -f $(CELL_GDS_DIR)/$*.gds ]; then $(MAKE) --no-print-directory -s $(BUILD)/arrays/array_$*.gds && \
	  flow/stagetime.sh "drc array_$*" $(KPY) $(KL)/drc.py array_$* $(BUILD)/arrays/array_$*.gds array_$*; \
	else $(call NO_GDS,drc,array_$*); fi

# Every cell that has a layout (a missing one already fails its own checks).
$(BUILD)/arrays/mixed.gds: $(CELLS_STAMP) $(KL)/arrays.py
	@$(KPY) $(KL)/arrays.py mixed $@ $(wildcard $(foreach c,$(CELLS),$(CELL_GDS_DIR)/$(c).gds))
drc-mixed: $(BUILD)/arrays/mixed.gds
	@flow/stagetime.sh "drc mixed" $(KPY) $(KL)/drc.py mixed $< mixed

# ---------------------------------------------------------------- LVS
LVS_CELL := $(addprefix lvs-cell-,$(CELLS))
.PHONY: lvs $(LVS_CELL)
TEST_TARGETS += lvs
EXPECT += $(addprefix lvs/,$(CELLS))
lvs: $(LVS_CELL)
	@$(KPY) $(KL)/report.py lvs $(CELLS)
# The CDL's .subckt ports must be in the library's order: the Verilog model's ports, then the supplies
# ([layout_gate] in the specification; flow/klayout/lvs.py says why).
$(LVS_CELL): lvs-cell-%: $(CELLS_STAMP) $(CELL_CDL_DIR)/%.cdl
	@if [ -f $(CELL_GDS_DIR)/$*.gds ]; then flow/stagetime.sh "lvs $*" $(KPY) $(KL)/lvs.py $* $(CELL_GDS_DIR)/$*.gds $* $(CELL_CDL_DIR)/$*.cdl \
	  --port-order verilog/evalflop.v --supplies "$(shell python3 flow/spec.py get layout_gate.lvs_supply_ports)"; \
	else $(call NO_GDS,lvs,$*); fi

# ---------------------------------------------------------------- XOR against every kit cell
# Each cell against every kit cell in each orientation a placer uses (R0, MX, MY, R180; flow/klayout/xor.py).
XOR_CELL := $(addprefix xor-cell-,$(CELLS))
.PHONY: xor-check xor-selftest $(XOR_CELL)
TEST_TARGETS += xor-check
XOR_CASES := tests/cases/xor/cases.tsv
EXPECT += $(addprefix xor/,$(CELLS)) xor-selftest/xor_selftest_kit_copy xor-selftest/xor_selftest_one_shape \
  $(shell awk -F'\t' 'substr($$1, 1, 1) != "\#" && NF > 1 && $$1 != "name" {print $$2 "/" $$1}' $(XOR_CASES))
xor-check: $(XOR_CELL) xor-selftest
	@$(KPY) $(KL)/report.py xor $(CELLS) xor_selftest_kit_copy xor_selftest_one_shape
$(XOR_CELL): xor-cell-%: $(CELLS_STAMP)
	@if [ -f $(CELL_GDS_DIR)/$*.gds ]; then flow/stagetime.sh "xor $*" $(KPY) $(KL)/xor.py $* $(CELL_GDS_DIR)/$*.gds $*; else $(call NO_GDS,xor,$*); fi
# The check must work: the kit's sg13g2_inv_1 under another name is found equal to sg13g2_inv_1,
# and the same copy with one Metal1 shape grown toward its neighbour (damage.py m1space) is found different.
# Then the cases of tests/cases/xor/cases.tsv (tests/cases/xor/run.py): a kit cell moved one grid step,
# mirrored (MX, MY, R180), each found equal in that orientation; one Activ shape moved one grid step found
# different beside its 0 nm twin; our GDS or the kit's missing, cut or garbled: an error naming the file.
$(BUILD)/selftest/xortest_inv_1.gds: $(KL)/standin.py
	@$(KPY) $(KL)/standin.py sg13g2_inv_1 xortest_inv_1 $@
$(BUILD)/selftest/xortest_inv_1_m1.gds: $(BUILD)/selftest/xortest_inv_1.gds $(KL)/damage.py
	@$(KPY) $(KL)/damage.py m1space $< xortest_inv_1 $@
xor-selftest: $(BUILD)/selftest/xortest_inv_1.gds $(BUILD)/selftest/xortest_inv_1_m1.gds
	@$(KPY) $(KL)/xor.py xor_selftest_kit_copy $< xortest_inv_1 --check xor-selftest --expect-equal sg13g2_inv_1
	@$(KPY) $(KL)/xor.py xor_selftest_one_shape $(word 2,$^) xortest_inv_1 --check xor-selftest
	@python3 tests/cases/xor/run.py --cases $(XOR_CASES) --kpy $(KPY) --out $(BUILD)/xor-cases

# ---------------------------------------------------------------- damaged copies
# (the DRC's damaged copies are the DRC cases above, in the batch run)
.PHONY: damage-check damage-lvs-nocont
TEST_TARGETS += damage-check
EXPECT += $(if $(DAMAGE_CELL),damage/damage_nocont_$(DAMAGE_CELL))
damage-check: $(if $(DAMAGE_CELL),damage-lvs-nocont)
	@$(KPY) $(KL)/report.py damage $(if $(DAMAGE_CELL),damage_nocont_$(DAMAGE_CELL))
$(BUILD)/damage/%_nocont.gds: $(CELL_GDS_DIR)/%.gds $(KL)/damage.py
	@$(KPY) $(KL)/damage.py nocont $< $* $@
# caught = LVS mismatch where the good cell matches
damage-lvs-nocont: $(BUILD)/damage/$(DAMAGE_CELL)_nocont.gds $(CELL_CDL_DIR)/$(DAMAGE_CELL).cdl lvs-cell-$(DAMAGE_CELL)
	@flow/stagetime.sh "damage lvs nocont" $(KPY) $(KL)/lvs.py damage_nocont_$(DAMAGE_CELL) $< $(DAMAGE_CELL) $(CELL_CDL_DIR)/$(DAMAGE_CELL).cdl --check damage --expect-mismatch --baseline $(BUILD)/reports/lvs/$(DAMAGE_CELL).row

# ---------------------------------------------------------------- stand-ins for trying the pipeline
# make checks-standin; then e.g. make -j drc lvs CELLS="evf_inv_1 evf_dfrbpq_1" CELL_GDS_DIR=build/standin CELL_CDL_DIR=build/standin
.PHONY: checks-standin
checks-standin:
	$(KPY) $(KL)/standin.py sg13g2_inv_1 evf_inv_1 $(BUILD)/standin/evf_inv_1.gds $(BUILD)/standin/evf_inv_1.cdl
	$(KPY) $(KL)/standin.py sg13g2_dfrbpq_1 evf_dfrbpq_1 $(BUILD)/standin/evf_dfrbpq_1.gds $(BUILD)/standin/evf_dfrbpq_1.cdl


# Damaged copies of a TSPC flop's layout: D and CK swapped (the inputs exchanged), a Via1 removed (an inner
# node cut off its Metal2). LVS must catch both.
TSPC_DAMAGE_CELL ?= $(firstword $(filter evf_tspc_1,$(CELLS)))
.PHONY: damage-lvs-swapdck damage-lvs-cutvia
damage-check: $(if $(TSPC_DAMAGE_CELL),damage-lvs-swapdck damage-lvs-cutvia)
EXPECT += $(if $(TSPC_DAMAGE_CELL),damage/damage_swapdck_$(TSPC_DAMAGE_CELL) damage/damage_cutvia_$(TSPC_DAMAGE_CELL))
$(BUILD)/damage/%_swapdck.gds: $(CELL_GDS_DIR)/%.gds $(KL)/damage.py
	@$(KPY) $(KL)/damage.py swapdck $< $* $@
$(BUILD)/damage/%_cutvia.gds: $(CELL_GDS_DIR)/%.gds $(KL)/damage.py
	@$(KPY) $(KL)/damage.py cutvia $< $* $@
damage-lvs-swapdck: $(BUILD)/damage/$(TSPC_DAMAGE_CELL)_swapdck.gds
	@flow/stagetime.sh "damage lvs swapdck" $(KPY) $(KL)/lvs.py damage_swapdck_$(TSPC_DAMAGE_CELL) $< $(TSPC_DAMAGE_CELL) $(CELL_CDL_DIR)/$(TSPC_DAMAGE_CELL).cdl --check damage --expect-mismatch
damage-lvs-cutvia: $(BUILD)/damage/$(TSPC_DAMAGE_CELL)_cutvia.gds
	@flow/stagetime.sh "damage lvs cutvia" $(KPY) $(KL)/lvs.py damage_cutvia_$(TSPC_DAMAGE_CELL) $< $(TSPC_DAMAGE_CELL) $(CELL_CDL_DIR)/$(TSPC_DAMAGE_CELL).cdl --check damage --expect-mismatch

# The precharged inner node of the TSPC master (net y of evf_tspc_1: the n-dynamic stage's output)
# cut in the layout (its Metal2 removed): kit LVS must mismatch, and the post-layout simulation of the cut
# copy's extraction must disagree with the Verilog model.
CUT_NET ?= y
.PHONY: damage-lvs-cutnode damage-sim-cutnode
damage-check: $(if $(TSPC_DAMAGE_CELL),damage-lvs-cutnode damage-sim-cutnode)
EXPECT += $(if $(TSPC_DAMAGE_CELL),damage/damage_cutnode_$(TSPC_DAMAGE_CELL) damage/sim-cutnode-$(TSPC_DAMAGE_CELL))
$(BUILD)/damage/%_cutnode.gds: $(CELLS_STAMP) $(KL)/damage.py
	@$(KPY) $(KL)/damage.py cutnet $(CELL_GDS_DIR)/$*.gds $* $@ $(CUT_NET) $(BUILD)/nets/$*.tsv
damage-lvs-cutnode: $(BUILD)/damage/$(TSPC_DAMAGE_CELL)_cutnode.gds
	@flow/stagetime.sh "damage lvs cutnode" $(KPY) $(KL)/lvs.py damage_cutnode_$(TSPC_DAMAGE_CELL) $< $(TSPC_DAMAGE_CELL) $(CELL_CDL_DIR)/$(TSPC_DAMAGE_CELL).cdl --check damage --expect-mismatch
damage-sim-cutnode: $(BUILD)/damage/$(TSPC_DAMAGE_CELL)_cutnode.gds $(CHARZ_PL)
	@d=$(BUILD)/damage/cutnode; rm -rf $$d; mkdir -p $$d/pex; \
	flow/magic/extract.sh $< $(TSPC_DAMAGE_CELL) $$d/pex > $$d/extract.log 2>&1; \
	flow/stagetime.sh "damage sim cutnode" $(CHARZ_PL) --pex $$d/pex --out $$d/postlayout --report $$d/postlayout.tsv \
	  --verilog verilog/evalflop.v --corners tt --jobs 1 $(TSPC_DAMAGE_CELL) > $$d/run.log 2>&1; \
	if awk -F'\t' 'NR>1 && $$12=="fail" && $$5>0 {f=1} END {exit !f}' $$d/postlayout.tsv; then \
	  flow/result.sh damage sim-cutnode-$(TSPC_DAMAGE_CELL) pass $$d/postlayout.tsv; \
	else flow/result.sh damage sim-cutnode-$(TSPC_DAMAGE_CELL) fail $$d/postlayout.tsv; fi
