# Shared ORFS settings for the evalflop demonstrators (included by designs/<name>/config.mk).
# mk/designs.mk exports: EVF_ROOT (repo), EVF_FLOP (flop cell), EVF_LEF, EVF_GDS_DIR, EVF_LIB_TT, EVF_LIB_SS.
export PLATFORM = ihp-sg13g2
export DESIGN_NICKNAME = $(DESIGN_NAME)
export VERILOG_FILES = $(EVF_ROOT)/designs/$(DESIGN_NAME)/$(DESIGN_NAME).v
export SDC_FILE = $(EVF_ROOT)/designs/$(DESIGN_NAME)/constraint.sdc
export VERILOG_DEFINES = -DEVF_FLOP=$(EVF_FLOP) $(EVF_DEFINES)
export VERILOG_INCLUDE_DIRS = $(EVF_ROOT)/designs

export ADDITIONAL_LEFS = $(EVF_LEF)
# the cell GDS are listed when ORFS runs (after `make cells`), not when the evalflop make is parsed
export ADDITIONAL_GDS = $(wildcard $(EVF_GDS_DIR)/evf_*.gds)
export ADDITIONAL_TYP_LIBS = $(EVF_LIB_TT)
export ADDITIONAL_SLOW_LIBS = $(EVF_LIB_SS)

# The kit's power ring wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA ?= 0 0 150 150
export CORE_AREA ?= 20 20 130 130
export PLACE_DENSITY ?= 0.35
# fill cells only: the decap cells break rule M1.b in the kit DRC
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
export GPL_TIMING_DRIVEN = 0
export TNS_END_PERCENT = 100

# Timing repair sees both Liberty corners (typ and slow): hold at the slow corner is fixed in the
# flow, not found later by the sign-off STA.
export CORNERS = typ slow
# Hold repair with 50 ps to spare, every block: the placement-time parasitics ORFS repairs with left
# ser8's rst -> counter paths 15 ps short of the slow corner's hold at signoff (OpenRCX SPEF, tspc hold
# 66 ps at ss), and allcells' din -> g17 (evf_etspcnand_2 B, hold 91 ps at ss) 23 ps short once the hold
# rise/fall constraints were named the Liberty way.
export HOLD_SLACK_MARGIN ?= 0.05
