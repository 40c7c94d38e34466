# Demonstrator blocks placed and routed by OpenROAD-flow-scripts (issues 9 and 10 item 5).
#   make designs                 allcells, prbs7, ser8, des8 through ORFS (build/designs/<FLOP>/<name>/)
#   make designs FLOP=sg13g2_dfrbpq_1   the same blocks with the kit flop (side-by-side row)
#   make designs-check           kit DRC + LVS of each merged GDS, OpenSTA (typ, slow) with SPEF,
#                                Icarus gate-level benches (prbs7 127-bit period, ser8->des8 round trip)
#   make designs-report          reports/demonstrators.md (area, cell count, max clock; both flops)
# Liberty: views/lib/evalflop_{typ_1p20V_25C,slow_1p08V_125C}.lib when present, otherwise a TEMPORARY
# bring-up Liberty written under build/designs/lib/ by flow/orfs/bringup_lib.py (see that file).
FLOP ?= evf_tspc_1
KIT_FLOP := sg13g2_dfrbpq_1
DESIGNS := allcells prbs7 ser8 des8
# allcells instantiates every cell itself and does not depend on FLOP
DESIGNS_FLOP := prbs7 ser8 des8
DES_BUILD = $(BUILD)/designs
FLOW_HOME ?= /opt/orfs/flow
ORFS_CORES ?= $(JOBS)

EVF_LEF := $(BUILD)/lef/evalflop.lef
LIB_TT_VIEW := views/lib/evalflop_typ_1p20V_25C.lib
LIB_SS_VIEW := views/lib/evalflop_slow_1p08V_125C.lib
ifneq ($(wildcard $(LIB_TT_VIEW)),)
EVF_LIB_TT := $(LIB_TT_VIEW)
EVF_LIB_SS := $(LIB_SS_VIEW)
LIB_KIND := views
else
EVF_LIB_TT := $(DES_BUILD)/lib/bringup_tt.lib
EVF_LIB_SS := $(DES_BUILD)/lib/bringup_ss.lib
LIB_KIND := bringup
endif
KIT_REF := $(KIT)/libs.ref/sg13g2_stdcell
KIT_CDL := $(KIT_REF)/cdl/sg13g2_stdcell.cdl

$(DES_BUILD)/lib/bringup_%.lib: flow/orfs/bringup_lib.py $(EVF_LEF)
	@mkdir -p $(@D)
	$(PYTHON_EXE) flow/orfs/bringup_lib.py $(BUILD)/reports/char.tsv $(EVF_LEF) $* $@

# run folder of one block for one flop choice: allcells always under evf (it does not use FLOP)
rundir = $(DES_BUILD)/$(if $(filter allcells,$(1)),all,$(FLOP))/$(1)
res = $(call rundir,$(1))/results/ihp-sg13g2/$(1)/base

ORFS_ENV = EVF_ROOT=$(CURDIR) EVF_FLOP=$(FLOP) EVF_LEF=$(abspath $(EVF_LEF)) \
  EVF_GDS="$(abspath $(foreach c,$(CELLS),$(BUILD)/gds/$(c).gds))" \
  EVF_LIB_TT=$(abspath $(EVF_LIB_TT)) EVF_LIB_SS=$(abspath $(EVF_LIB_SS)) \
  $(if $(filter $(KIT_FLOP),$(FLOP)),VERILOG_DEFINES=-DEVF_KITFLOP) \
  FLOW_HOME=$(FLOW_HOME) NUM_CORES=$(ORFS_CORES)

.PHONY: designs $(addprefix design-,$(DESIGNS))
ALL_TARGETS += designs
designs: $(addprefix design-,$(DESIGNS))

# One ORFS run per block; the blocks are independent, so make -j runs them in parallel.
$(addprefix design-,$(DESIGNS)): design-%: $(CELLS_STAMP) $(EVF_LEF) $(EVF_LIB_TT) $(EVF_LIB_SS)
	@mkdir -p $(call rundir,$*)
	@flow/stagetime.sh "orfs $* $(FLOP)" bash -c 'cd $(call rundir,$*) && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(ORFS_ENV) \
	  make --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/designs/$*/config.mk > flow.log 2>&1' \
	  || { echo "ORFS $* failed, see $(call rundir,$*)/flow.log"; tail -20 $(call rundir,$*)/flow.log; exit 1; }
	@echo "ORFS $* ($(FLOP), $(LIB_KIND) Liberty): $(call res,$*)/6_final.gds"
