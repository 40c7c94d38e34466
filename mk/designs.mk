# Demonstrator blocks placed and routed by OpenROAD-flow-scripts (issues 9 and 10 item 5).
#   make designs                 allcells, prbs7, ser8, des8, rtlpipe through ORFS (build/designs/<FLOP>/<name>/)
#   make designs FLOP=sg13g2_dfrbpq_1   the same blocks with the kit flop (side-by-side row)
#   make designs-check           kit DRC + LVS of each merged GDS, OpenSTA (every block_sta corner of the
#                                spec) with SPEF, Icarus gate-level benches (prbs7 127-bit period,
#                                ser8->des8 round trip)
#   make designs-report          reports/demonstrators.md (area, cell count, max clock, energy/bit; both
#                                flops: runs the kit-flop build, its STA and its prbs7 transient first)
#   make design-tran-prbs7       Magic extraction of the routed prbs7 + one ngspice transient (corner and
#                                supply: flow/designs/prbs7_tran.py) compared bit by bit with the
#                                gate-level sequence; energy/bit
#   make design-rules-<block>    evalflop rules on the block's transistor netlist (block CDL + cell CDLs
#                                + kit CDL), in designs-check for every block (check 5)
#   make design-sim-rtlpipe      the routed rtlpipe (plain RTL, flops picked by synthesis through
#                                views/evalflop.mk) against its RTL in one Icarus run; its flop-by-flop
#                                mapping check: mk/flopmap.mk
# Every constraint comes from spec/evalflop.toml (through build/spec/spec.mk): the blocks (scope.blocks of
# release 1), the flops (flow.block_flop, flow.kit_flop), the STA corners (flow.block_sta) with their
# Liberty and ORFS names (corner.<c>.liberty, .orfs), the hold repair margin (limit.hold_repair_margin_ns)
# and each block's SDC ([block.<name>], written by flow/spec.py under build/spec/sdc/).
FLOP ?= $(SPEC_BLOCK_FLOP)
KIT_FLOP := $(SPEC_KIT_FLOP)
DESIGNS := $(SPEC_BLOCKS)
# Blocks that do not depend on FLOP: allcells instantiates every cell itself; the RTL blocks instantiate
# none (views/evalflop.mk alone brings the library, synthesis picks every flop: mk/flopmap.mk checks which)
RTL_BLOCKS := rtlpipe
DESIGNS_FLOP := $(filter-out allcells $(RTL_BLOCKS),$(DESIGNS))
DES_BUILD = $(BUILD)/designs
FLOW_HOME ?= /opt/orfs/flow
# Each ORFS run: a stated thread count (placement and routing may depend on it, so not the machine's core
# count: CI has 2 cores, the four blocks run side by side) and a fixed detailed-routing seed (OR_SEED).
ORFS_CORES := 2
ORFS_SEED := 42

# corners of the blocks' STA and of ORFS's timing repair; per corner c: our Liberty EVF_LIB_<c> (committed
# views/lib/evalflop_<liberty>.lib), the kit's, and the pair STA reads (STA_LIBS_<c>)
DES_STA_CORNERS := $(SPEC_BLOCK_STA_CORNERS)
KIT_REF := $(KIT)/libs.ref/sg13g2_stdcell
KIT_CDL := $(KIT_REF)/cdl/sg13g2_stdcell.cdl
KIT_LIB_DIR := $(KIT_REF)/lib
$(foreach c,$(DES_STA_CORNERS),$(if $(SPEC_CORNER_$(c)_LIBERTY),,$(error $(SPEC_FILE): corner.$(c) of flow.block_sta has no liberty name)) \
  $(if $(SPEC_CORNER_$(c)_ORFS),,$(error $(SPEC_FILE): corner.$(c) of flow.block_sta has no orfs name)) \
  $(eval EVF_LIB_$(c) := $(call evf_lib,$(c))) \
  $(eval STA_LIBS_$(c) := $(KIT_LIB_DIR)/sg13g2_stdcell_$(SPEC_CORNER_$(c)_LIBERTY).lib $(EVF_LIB_$(c))))
EVF_LIBS := $(foreach c,$(DES_STA_CORNERS),$(EVF_LIB_$(c)))
# ORFS: CORNERS = the ORFS names; the library (the committed LEF, the cell GDS, our Liberty of every corner,
# DONT_USE_CELLS) comes from the include every block's config.mk reads, as a user's would
EVF_INCLUDE := views/evalflop.mk $(LEF_COMMITTED) $(LIB_DIR)/dont_use.tsv
ORFS_CORNERS := $(foreach c,$(DES_STA_CORNERS),$(SPEC_CORNER_$(c)_ORFS))

# The blocks' SDC, written from the specification: <block>.sdc for ORFS, <block>_signoff.sdc (the same
# plus the generated clocks and their I/O delays, which ORFS's CTS cannot take) for the signoff STA, and
# <block>_derived.sdc (those generated clocks and I/O delays alone; comments only for a block without
# generated clocks), which ORFS reads once the clock tree exists (flow/orfs/post_cts.tcl, POST_CTS_TCL)
DES_SDC_DIR := $(BUILD)/spec/sdc
sdc_orfs = $(DES_SDC_DIR)/$(1).sdc
sdc_signoff = $(DES_SDC_DIR)/$(1)_signoff.sdc
sdc_derived = $(DES_SDC_DIR)/$(1)_derived.sdc
# A block whose constraints differ between modes of operation (block.<name>.modes, SPEC_MODED_BLOCKS: ser8div's
# two moduli) is built once, with the SDC of its build mode (the ORFS and derived files above), and signed off
# in every mode: one signoff SDC per mode, <block>_signoff_<mode>.sdc, in place of <block>_signoff.sdc.
des_modes = $(SPEC_BLOCK_$(1)_MODES)
sdc_signoff_mode = $(DES_SDC_DIR)/$(1)_signoff_$(2).sdc
sdc_signoffs = $(if $(call des_modes,$(1)),$(foreach m,$(call des_modes,$(1)),$(call sdc_signoff_mode,$(1),$(m))),$(call sdc_signoff,$(1)))
$(foreach d,$(DESIGNS),$(call sdc_orfs,$(d))): $(DES_SDC_DIR)/%.sdc: $(SPEC) flow/spec.py
	@python3 flow/spec.py sdc $* $@
$(foreach d,$(filter-out $(SPEC_MODED_BLOCKS),$(DESIGNS)),$(call sdc_signoff,$(d))): $(DES_SDC_DIR)/%_signoff.sdc: $(SPEC) flow/spec.py
	@python3 flow/spec.py sdc $* $@ --signoff
define SDC_SIGNOFF_MODE
$(call sdc_signoff_mode,$(1),$(2)): $(SPEC) flow/spec.py
	@python3 flow/spec.py sdc $(1) $$@ --signoff --mode $(2)
endef
$(foreach d,$(SPEC_MODED_BLOCKS),$(foreach m,$(call des_modes,$(d)),$(eval $(call SDC_SIGNOFF_MODE,$(d),$(m)))))
$(foreach d,$(DESIGNS),$(call sdc_derived,$(d))): $(DES_SDC_DIR)/%_derived.sdc: $(SPEC) flow/spec.py
	@python3 flow/spec.py sdc $* $@ --derived

# the files of designs/ a block's Verilog reads through `include (ser8div reads designs/ser8/ser8.v)
des_includes = $(addprefix designs/,$(shell sed -n 's/^[[:space:]]*`include[[:space:]]*"\([^"]*\)".*/\1/p' designs/$(1)/$(1).v 2>/dev/null))

# run folder of one block for one flop choice: allcells always under evf (it does not use FLOP)
rundir = $(DES_BUILD)/$(if $(filter allcells,$(1)),all,$(FLOP))/$(1)
res = $(call rundir,$(1))/results/ihp-sg13g2/$(1)/base

# what designs/common.mk reads (absolute paths): the block's ORFS SDC and derived-clock SDC, the hold repair
# margin and the ORFS corners; $(1) = block
ORFS_ENV = EVF_ROOT=$(CURDIR) EVF_FLOP=$(FLOP) EVF_SDC=$(abspath $(call sdc_orfs,$(1))) \
  EVF_DERIVED_SDC=$(abspath $(call sdc_derived,$(1))) \
  EVF_HOLD_MARGIN=$(SPEC_HOLD_REPAIR_MARGIN_NS) EVF_CORNERS="$(ORFS_CORNERS)" \
  $(if $(filter $(KIT_FLOP),$(FLOP)),EVF_DEFINES=-DEVF_KITFLOP) \
  FLOW_HOME=$(FLOW_HOME) NUM_CORES=$(ORFS_CORES) OR_SEED=$(ORFS_SEED)

# Blocks built for this FLOP (allcells and the RTL blocks do not use FLOP: built only with an evalflop FLOP)
BLOCKS := $(if $(filter $(KIT_FLOP),$(FLOP)),$(DESIGNS_FLOP),$(DESIGNS))
DES_REP = $(BUILD)/reports/designs

.PHONY: designs designs-check designs-report
ALL_TARGETS += designs
TEST_TARGETS += designs-check

# ---------------------------------------------------------------- one block: $(1) = name
# design-flow-X runs ORFS from scratch in its own folder (the blocks are independent: make -j runs them
# in parallel) and records the result "designs flow_X_FLOP"; a failed run does not stop make, so every
# check of the other blocks still runs and each check of this block records its own failure (no layout).
define DESIGN_RULES
.PHONY: design-flow-$(1) design-drc-$(1) design-lvs-$(1) design-sta-$(1)
# The ORFS run (from scratch) is a stamp holding pass|fail; it reruns only when an input changed.
$(call rundir,$(1))/flow.stamp: $(CELLS_STAMP) $(EVF_INCLUDE) $(EVF_LIBS) designs/$(1)/$(1).v $(call des_includes,$(1)) \
    $(call sdc_orfs,$(1)) $(call sdc_derived,$(1)) flow/orfs/post_cts.tcl designs/$(1)/config.mk \
    designs/common.mk designs/evf_ff.vh views/evalflop.mk views/lib/dont_use.tsv views/lef/evalflop.lef
	@rm -rf $(call rundir,$(1)); mkdir -p $(call rundir,$(1))
	@if flow/stagetime.sh "orfs $(1) $(FLOP)" bash -c 'cd $(call rundir,$(1)) && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(call ORFS_ENV,$(1)) \
	  make --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/designs/$(1)/config.mk > flow.log 2>&1' \
	  && [ -f $(call res,$(1))/6_final.gds ]; then echo pass > $$@; else echo fail > $$@; fi
design-flow-$(1): $(call rundir,$(1))/flow.stamp
	@if grep -q pass $$<; then echo "ORFS $(1) ($(FLOP)): $(call res,$(1))/6_final.gds"; \
	  flow/result.sh designs flow_$(1)_$(FLOP) pass $(call rundir,$(1))/flow.log; \
	else echo "ORFS $(1) ($(FLOP)) FAILED, see $(call rundir,$(1))/flow.log:"; grep -m5 -E "ERROR|Error" $(call rundir,$(1))/flow.log; \
	  flow/result.sh designs flow_$(1)_$(FLOP) fail $(call rundir,$(1))/flow.log; fi

$(call rundir,$(1))/$(1)_full.cdl: $(call rundir,$(1))/flow.stamp
	@if [ -f $(call res,$(1))/6_final.odb ]; then \
	  ODB=$(call res,$(1))/6_final.odb OUT=$(call rundir,$(1))/$(1).cdl MASTERS="$(KIT_CDL) $(foreach c,$(CELLS),cdl/$(c).cdl)" \
	    openroad -exit -no_init flow/orfs/write_cdl.tcl > $(call rundir,$(1))/write_cdl.log 2>&1 && \
	  cat $(KIT_CDL) $(foreach c,$(CELLS),cdl/$(c).cdl) $(call rundir,$(1))/$(1).cdl > $$@; fi

# kit DRC (both decks, --no_density) and kit LVS (deep) of the merged GDS
design-drc-$(1): design-flow-$(1)
	@if [ -f $(call res,$(1))/6_final.gds ]; then flow/stagetime.sh "drc block $(1)" \
	  $(PYTHON_EXE) flow/klayout/drc.py block_$(1)_$(FLOP) $(call res,$(1))/6_final.gds $(1) --check designs-drc; \
	else flow/result.sh designs-drc block_$(1)_$(FLOP) fail $(call rundir,$(1))/flow.log; fi
design-lvs-$(1): $(call rundir,$(1))/$(1)_full.cdl
	@if [ -f $(call res,$(1))/6_final.gds ] && [ -f $$< ]; then flow/stagetime.sh "lvs block $(1)" \
	  $(PYTHON_EXE) flow/klayout/lvs.py block_$(1)_$(FLOP) $(call res,$(1))/6_final.gds $(1) $$< --check designs-lvs; \
	else flow/result.sh designs-lvs block_$(1)_$(FLOP) fail $(call rundir,$(1))/flow.log; fi

# OpenSTA at every block_sta corner (its Liberty pair STA_LIBS_<corner>), routed netlist + SPEF, the block's
# signoff SDC: slack at the stated clock and min period; the gate (flow/orfs/sta_gate.sh) on the unrounded
# slacks against the spec's limits and the max slew/capacitance/fanout violation counts. A block with modes:
# one analysis per mode at each corner (its signoff SDC of that mode), and the corner's item passes only
# when the gate passes every analysis.
design-sta-$(1): design-flow-$(1) $(call sdc_signoffs,$(1))
	@mkdir -p $(DES_REP)
	@$(foreach c,$(DES_STA_CORNERS),$(call DESIGN_STA_CORNER,$(1),$(c)))
endef
# the STA of block $(1) at corner $(2) (one shell command list, ended by ";"): report and summary
# sta_<block>_<flop>_<corner>.rpt/.tsv, or for a block with modes one pair sta_..._<corner>-<mode>.rpt/.tsv per
# mode and the gate's verdict on all of them in sta_..._<corner>.rpt
define DESIGN_STA_CORNER
r=$(DES_REP)/sta_$(1)_$(FLOP)_$(2); rm -f $$$$r.tsv $$$$r.rpt $$$$r-*.tsv $$$$r-*.rpt; \
$(foreach m,$(or $(call des_modes,$(1)),-),$(call DESIGN_STA_RUN,$(1),$(2),$(m))) \
$(if $(call des_modes,$(1)),echo "sta $(1) $(FLOP) $(2): one analysis per mode$(comma) $(foreach m,$(call des_modes,$(1)),$$$$r-$(m).rpt)" > $$$$r.rpt;) \
if flow/orfs/sta_gate.sh $(foreach m,$(or $(call des_modes,$(1)),-),$(call sta_out,$(m)).tsv) >> $$$$r.rpt; then \
  flow/result.sh designs-sta $(1)_$(FLOP)_$(2) pass $$$$r.rpt; \
else flow/result.sh designs-sta $(1)_$(FLOP)_$(2) fail $$$$r.rpt; fi; \
$(foreach m,$(or $(call des_modes,$(1)),-),grep -hs "stated period\|min period\|^violations" $(call sta_out,$(m)).rpt \
  | sed "s/^/sta $(1) $(FLOP) $(2)$(if $(filter-out -,$(m)), $(m)): /";) grep -hs "^sta gate" $$$$r.rpt | sed "s/^/sta $(1) $(FLOP) $(2): /";
endef
# the report/summary name (without suffix) of mode $(1) in DESIGN_STA_CORNER ("-": a block without modes)
sta_out = $$$$r$(if $(filter-out -,$(1)),-$(1))
# one OpenSTA run of block $(1) at corner $(2) in mode $(3) ("-": the block's one signoff SDC)
define DESIGN_STA_RUN
if [ -f $(call res,$(1))/6_final.spef ]; then \
  LIBS="$(STA_LIBS_$(2))" NETLIST=$(call res,$(1))/6_final.v TOP=$(1) SPEF=$(call res,$(1))/6_final.spef \
  SDC=$(if $(filter-out -,$(3)),$(call sdc_signoff_mode,$(1),$(3)),$(call sdc_signoff,$(1))) CORNER=$(2) \
  OUT=$(call sta_out,$(3)).tsv sta -no_init -exit flow/orfs/sta.tcl > $(call sta_out,$(3)).rpt 2>&1; \
fi;
endef
$(foreach d,$(BLOCKS),$(eval $(call DESIGN_RULES,$(d))))

designs: $(addprefix design-flow-,$(BLOCKS))
	@fail=0; for d in $(BLOCKS); do [ -f $(DES_BUILD)/$$( [ $$d = allcells ] && echo all || echo $(FLOP))/$$d/results/ihp-sg13g2/$$d/base/6_final.gds ] \
	  || { echo "designs: $$d has no merged GDS"; fail=1; }; done; exit $$fail

# ---------------------------------------------------------------- gate-level Icarus benches
# kit models: only the modules the netlist uses, specify blocks stripped (flow/orfs/kit_models.py)
SIM_MODELS = verilog/evalflop.v
.PHONY: design-sim-prbs7 design-sim-serdes design-sim-rtlpipe
design-sim-prbs7: design-flow-prbs7
	@mkdir -p $(DES_REP); d=$(call rundir,prbs7); n=$(call res,prbs7)/6_final.v; rep=$(DES_REP)/sim_prbs7_$(FLOP).txt; \
	if [ -f $$n ] && $(PYTHON_EXE) flow/orfs/kit_models.py $$d/kit_models.v $$n > $$rep 2>&1 && \
	  iverilog -g2012 -o $$d/tb_prbs7.vvp verilog/tb/tb_prbs7.v $$n $(SIM_MODELS) $$d/kit_models.v >> $$rep 2>&1 && \
	  vvp -n $$d/tb_prbs7.vvp +seq=$$d/gate_seq.new >> $$rep 2>&1 && grep -q "^PASS" $$rep; then flow/result.sh designs-sim prbs7_$(FLOP) pass $$rep; \
	else flow/result.sh designs-sim prbs7_$(FLOP) fail $$rep; fi; grep -h "PASS\|FAIL" $$rep || true; \
	if [ -f $$d/gate_seq.new ]; then cmp -s $$d/gate_seq.new $$d/gate_seq.txt && rm $$d/gate_seq.new || mv $$d/gate_seq.new $$d/gate_seq.txt; fi
design-sim-serdes: design-flow-ser8 design-flow-des8
	@mkdir -p $(DES_REP); d=$(DES_BUILD)/$(FLOP); ns=$(call res,ser8)/6_final.v; nd=$(call res,des8)/6_final.v; rep=$(DES_REP)/sim_serdes_$(FLOP).txt; \
	if [ -f $$ns ] && [ -f $$nd ] && $(PYTHON_EXE) flow/orfs/kit_models.py $$d/kit_models_serdes.v $$ns $$nd > $$rep 2>&1 && \
	  iverilog -g2012 -o $$d/tb_serdes.vvp verilog/tb/tb_serdes.v $$ns $$nd $(SIM_MODELS) $$d/kit_models_serdes.v >> $$rep 2>&1 && \
	  vvp -n $$d/tb_serdes.vvp >> $$rep 2>&1 && grep -q "^PASS" $$rep; then flow/result.sh designs-sim serdes_$(FLOP) pass $$rep; \
	else flow/result.sh designs-sim serdes_$(FLOP) fail $$rep; fi; grep -h "PASS\|FAIL" $$rep || true

# rtlpipe: its routed netlist and its RTL side by side (verilog/tb/tb_rtlpipe.v: fixed-seed random reset,
# enable and data; outputs compared after every clock edge). The RTL's module is renamed rtlpipe_rtl in a
# copy under the run folder, so that both are in one Icarus run.
design-sim-rtlpipe: design-flow-rtlpipe
	@mkdir -p $(DES_REP); d=$(call rundir,rtlpipe); n=$(call res,rtlpipe)/6_final.v; rep=$(DES_REP)/sim_rtlpipe_$(FLOP).txt; \
	[ -f $$n ] || echo "no routed netlist $$n" > $$rep; \
	if [ -f $$n ] && $(PYTHON_EXE) flow/orfs/kit_models.py $$d/kit_models.v $$n > $$rep 2>&1 && \
	  sed 's/^\(\s*module\s\+\)rtlpipe\b/\1rtlpipe_rtl/' designs/rtlpipe/rtlpipe.v > $$d/rtlpipe_rtl.v && \
	  grep -q '^module rtlpipe_rtl ' $$d/rtlpipe_rtl.v && \
	  iverilog -g2012 -o $$d/tb_rtlpipe.vvp verilog/tb/tb_rtlpipe.v $$d/rtlpipe_rtl.v $$n $(SIM_MODELS) $$d/kit_models.v >> $$rep 2>&1 && \
	  vvp -n $$d/tb_rtlpipe.vvp >> $$rep 2>&1 && grep -q "^PASS" $$rep; then flow/result.sh designs-sim rtlpipe_$(FLOP) pass $$rep; \
	else flow/result.sh designs-sim rtlpipe_$(FLOP) fail $$rep; fi; grep -h "PASS\|FAIL\|^no routed" $$rep || true
# the RTL blocks' benches (only rtlpipe has one), for this FLOP's blocks
RTL_SIMS := $(filter $(RTL_BLOCKS),$(BLOCKS))

# STA in the gate, every block. ser8's word interface (din launched on the falling edge of the wclk port,
# block.ser8 in the spec) is stated since its port hold against c8 was found; allcells passes since the
# withdrawn evf_tspcs_* (views/lib/dont_use.tsv: its hold at one corner could not be resolved) left it.
STA_GATED := $(BLOCKS)
# composition-rule check on every block's transistor netlist (check 5; see "composition rules" below),
# gated for the evalflop flop; the kit-flop blocks (FLOP=sg13g2_dfrbpq_1) are only for the report row
RULES_GATED := $(if $(filter $(KIT_FLOP),$(FLOP)),,$(foreach d,$(BLOCKS),design-rules-$(d)))
designs-check: $(foreach d,$(BLOCKS),design-drc-$(d) design-lvs-$(d)) $(foreach d,$(STA_GATED),design-sta-$(d)) design-sim-prbs7 design-sim-serdes \
  $(addprefix design-sim-,$(RTL_SIMS)) design-tran-prbs7 $(RULES_GATED)
EXPECT += $(foreach d,$(BLOCKS),designs/flow_$(d)_$(FLOP) designs-drc/block_$(d)_$(FLOP) designs-lvs/block_$(d)_$(FLOP)) \
  $(foreach d,$(STA_GATED),$(foreach c,$(DES_STA_CORNERS),designs-sta/$(d)_$(FLOP)_$(c))) designs-sim/prbs7_$(FLOP) designs-sim/serdes_$(FLOP) \
  $(foreach d,$(RTL_SIMS),designs-sim/$(d)_$(FLOP)) designs-tran/prbs7_$(FLOP) $(foreach d,$(patsubst design-rules-%,%,$(RULES_GATED)),designs-rules/$(d)_$(FLOP))

# The STA gate's own cases (flow/orfs/sta_gate_cases.sh on tests/cases/sta/): a slack of -0.0004 ns, a max
# slew, capacitance or fanout violation, a minimum pulse width 0.0004 ns above the clock's pulses, a crash
# before the summary must fail; +0.0004 ns of slack and a pulse width 0.0004 ns below them must pass; a block
# with modes fails when one of its analyses fails (either one) or has no summary.
.PHONY: sta-gate-check
TEST_TARGETS += sta-gate-check
STA_GATE_CASES := clean setup-minus-0p4ps setup-plus-0p4ps hold-minus-0p4ps hold-plus-0p4ps max-slew max-capacitance \
  max-fanout min-pulse-width-minus-0p4ps min-pulse-width-plus-0p4ps no-summary modes-all-pass modes-second-fails modes-first-fails modes-one-missing
EXPECT += $(addprefix sta-gate/,$(STA_GATE_CASES))
sta-gate-check:
	@flow/orfs/sta_gate_cases.sh $(BUILD)/sta-gate

# ---------------------------------------------------------------- extracted prbs7 transient (check 4)
# Magic (flow/magic/extract.sh, the cells' extraction script) on the routed merged GDS, then one ngspice
# transient at mos_tt 1.20 V 25 C, pre_layout=0 (flow/designs/prbs7_tran.py): its output sampled every
# period must equal, bit by bit, the sequence the gate-level bench observed (design-sim-prbs7 writes it).
.PHONY: design-tran-prbs7
$(call rundir,prbs7)/pex/prbs7.spice: $(call rundir,prbs7)/flow.stamp flow/magic/extract.sh flow/magic/extract.tcl
	@rm -f $@; if [ -f $(call res,prbs7)/6_final.gds ]; then flow/stagetime.sh "pex block prbs7 $(FLOP)" \
	  flow/magic/extract.sh $(call res,prbs7)/6_final.gds prbs7 $(@D) || true; fi
# The transient (several minutes) reruns only when the netlist, the script, the specification (its corner,
# the block's period and [bench.prbs7_tran]: step, trtol) or the gate-level sequence changed (the bench
# rewrites gate_seq.txt only when its content differs); the result is written each time.
# In the gate's main pass (TEST_PREPPED=1) the sequence was made by the TEST_PREP pass just before: a phony
# prerequisite here would make the transient wait for make's next walk over all goals (it started at
# 1606 s of a 2-core run instead of ~250 s); design-sim-prbs7 still runs and records its result.
# (if that pass made none, the transient's recipe records the failure)
ifneq ($(TEST_PREPPED),1)
$(call rundir,prbs7)/gate_seq.txt: design-sim-prbs7
else
$(call rundir,prbs7)/gate_seq.txt: ;
endif
$(call rundir,prbs7)/tran/summary.tsv: $(call rundir,prbs7)/pex/prbs7.spice $(call rundir,prbs7)/gate_seq.txt flow/designs/prbs7_tran.py \
    $(SPEC)
	@d=$(call rundir,prbs7); rm -rf $$d/tran; mkdir -p $$d/tran; \
	if [ -f $$d/pex/prbs7.spice ] && [ -f $$d/gate_seq.txt ]; then flow/stagetime.sh "tran block prbs7 $(FLOP)" \
	  $(PYTHON_EXE) flow/designs/prbs7_tran.py $$d/pex/prbs7.spice $$d/gate_seq.txt $$d/tran || true; \
	else echo "no extracted netlist or gate-level sequence (see $$d/pex, $(DES_REP)/sim_prbs7_$(FLOP).txt)" > $$d/tran/report.txt; fi
# The gate makes the transient's inputs before everything else (TEST_PREP, see the top Makefile): the
# transient is the longest single job, and make -j only starts what was not ready on its first walk
# through the goals after a whole walk, i.e. near the end of the run.
.PHONY: design-tran-prbs7-inputs
TEST_PREP += design-tran-prbs7-inputs
design-tran-prbs7-inputs: $(call rundir,prbs7)/pex/prbs7.spice $(call rundir,prbs7)/gate_seq.txt
design-tran-prbs7: $(call rundir,prbs7)/tran/summary.tsv
	@d=$(call rundir,prbs7); rep=$$d/tran/report.txt; \
	if [ -f $< ] && [ "$$(tail -1 $< | cut -f7)" = pass ]; then flow/result.sh designs-tran prbs7_$(FLOP) pass $$rep; \
	else flow/result.sh designs-tran prbs7_$(FLOP) fail $$rep; fi; head -4 $$rep

# ---------------------------------------------------------------- composition rules (check 5)
# evalflop rules on the block's transistor-level netlist: the block CDL from write_cdl with every cell
# master (kit CDL read from $$PDK_ROOT, our cdl/) in one file, flattened by the checker; clock = clk.
# The checker takes kit tie cells as constants, a kit mux2's select inverter as the function it is,
# flop clock pins (CK/CLK of each instance) and what drives them through static buffers/inverters as
# clocks (derived clocks: counter bits, an inverted clock), inputs through static input buffers, and
# CTS dummy loads (tests/cases/rules/*.cdl). flow/rules_block.sh passes a block with no finding, or
# whose every finding lies inside one instance of a cell expected to FAIL on that rule (allcells holds
# evf_tspcs_*: true r5 violations of that cell, tests/cases/rules/expected.tsv).
define DESIGN_RULES_CHECK
.PHONY: design-rules-$(1)
design-rules-$(1): $(call rundir,$(1))/$(1)_full.cdl $(EVALFLOP) flow/rules_block.sh tests/cases/rules/expected.tsv
	@mkdir -p $(DES_REP); rep=$(DES_REP)/rules_$(1)_$(FLOP).txt; \
	if flow/stagetime.sh "rules block $(1)" flow/rules_block.sh $(EVALFLOP) $$< $(1) $$$$rep; then \
	  flow/result.sh designs-rules $(1)_$(FLOP) pass $$$$rep; \
	else flow/result.sh designs-rules $(1)_$(FLOP) fail $$$$rep; fi; { grep -m1 "^$(1): " $$$$rep; tail -1 $$$$rep; } | uniq | cut -c1-160
endef
$(foreach d,$(BLOCKS),$(eval $(call DESIGN_RULES_CHECK,$(d))))

# ---------------------------------------------------------------- report (both flops side by side)
# make designs-report REPORT_FLOPS="evf_tspc_1 sg13g2_dfrbpq_1": stats of every routed run that exists
REPORT_FLOPS ?= $(FLOP) $(KIT_FLOP)
.PHONY: designs-kit
# the kit-flop row: ORFS, STA and the extracted prbs7 transient of the blocks with sg13g2_dfrbpq_1
designs-kit:
	-@$(MAKE) --no-print-directory -k FLOP=$(KIT_FLOP) designs $(foreach d,$(DESIGNS_FLOP),design-sta-$(d)) design-tran-prbs7
designs-report: designs-kit $(foreach d,$(BLOCKS),design-sta-$(d)) design-tran-prbs7 $(RULES_GATED)
	@mkdir -p $(DES_REP)
	@for r in $(DES_BUILD)/*/*/results/ihp-sg13g2/*/base/6_final.odb; do \
	  [ -f $$r ] || continue; f=$$(echo $$r | cut -d/ -f3); b=$$(echo $$r | cut -d/ -f4); \
	  ODB=$$r OUT=$(DES_REP)/stats_$${b}_$$f.tsv openroad -exit -no_init flow/orfs/block_stats.tcl > /dev/null 2>&1; done
	@$(PYTHON_EXE) flow/orfs/report.py reports/demonstrators.md views $(REPORT_FLOPS)
