# Shared ORFS settings for the evalflop demonstrators (included by designs/<name>/config.mk).
# mk/designs.mk exports, from spec/evalflop.toml: EVF_ROOT (repo), EVF_FLOP (flop cell), EVF_LEF, EVF_GDS_DIR,
# EVF_SDC (the block's SDC, written by flow/spec.py), EVF_HOLD_MARGIN (limit.hold_repair_margin_ns),
# EVF_CORNERS (the ORFS names of the flow.block_sta corners) and EVF_LIB_<name> (our Liberty of each).
$(foreach v,EVF_ROOT EVF_FLOP EVF_LEF EVF_GDS_DIR EVF_SDC EVF_HOLD_MARGIN EVF_CORNERS,$(if $($(v)),,$(error $(v) is not set: run the blocks through make designs (mk/designs.mk))))
export PLATFORM = ihp-sg13g2
export DESIGN_NICKNAME = $(DESIGN_NAME)
export VERILOG_FILES = $(EVF_ROOT)/designs/$(DESIGN_NAME)/$(DESIGN_NAME).v
export SDC_FILE = $(EVF_SDC)
export VERILOG_DEFINES = -DEVF_FLOP=$(EVF_FLOP) $(EVF_DEFINES)
export VERILOG_INCLUDE_DIRS = $(EVF_ROOT)/designs

export ADDITIONAL_LEFS = $(EVF_LEF)
# the cell GDS are listed when ORFS runs (after `make cells`), not when the evalflop make is parsed
export ADDITIONAL_GDS = $(wildcard $(EVF_GDS_DIR)/evf_*.gds)

# The kit's power ring wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA ?= 0 0 150 150
export CORE_AREA ?= 20 20 130 130
export PLACE_DENSITY ?= 0.35
# fill cells only: the decap cells break rule M1.b in the kit DRC
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
export GPL_TIMING_DRIVEN = 0
export TNS_END_PERCENT = 100

# Timing repair sees every Liberty corner of the signoff STA: hold at each corner is fixed in the
# flow, not found later by the sign-off STA. Per corner, our Liberty beside the kit's
# (ADDITIONAL_<NAME>_LIBS, NAME the ORFS name in upper case, as ORFS's <NAME>_LIB_FILES).
export CORNERS = $(EVF_CORNERS)
evf_upper = $(shell echo '$(1)' | tr a-z A-Z)
$(foreach c,$(EVF_CORNERS),$(if $(EVF_LIB_$(c)),,$(error EVF_LIB_$(c) is not set)) \
  $(eval export ADDITIONAL_$(call evf_upper,$(c))_LIBS = $(EVF_LIB_$(c))))
# Hold repair with margin to spare, every block: with no margin, the placement-time parasitics ORFS
# repairs with left ser8's rst -> counter paths 15 ps short of hold at the slowest corner at signoff (OpenRCX
# SPEF, tspc hold 66 ps there), and allcells' din -> g17 (evf_etspcnand_2 B, hold 91 ps there) 23 ps
# short once the hold rise/fall constraints were named the Liberty way.
export HOLD_SLACK_MARGIN = $(EVF_HOLD_MARGIN)
