# Shared ORFS settings for the evalflop demonstrators (included by designs/<name>/config.mk).
# The library comes in as it does for any block: views/evalflop.mk (its LEF, GDS, the Liberty of each
# corner, DONT_USE_CELLS). mk/designs.mk exports, from spec/evalflop.toml: EVF_ROOT (repo), EVF_FLOP (flop
# cell), EVF_SDC (the block's SDC, written by flow/spec.py), EVF_DERIVED_SDC (its generated clocks and
# their I/O delays alone, written by flow/spec.py), EVF_HOLD_MARGIN (limit.hold_repair_margin_ns) and
# EVF_CORNERS (the ORFS names of the flow.block_sta corners).
$(foreach v,EVF_ROOT EVF_FLOP EVF_SDC EVF_DERIVED_SDC EVF_HOLD_MARGIN EVF_CORNERS,$(if $($(v)),,$(error $(v) is not set: run the blocks through make designs (mk/designs.mk))))
include $(EVF_ROOT)/views/evalflop.mk
export PLATFORM = ihp-sg13g2
export DESIGN_NICKNAME = $(DESIGN_NAME)
export VERILOG_FILES = $(EVF_ROOT)/designs/$(DESIGN_NAME)/$(DESIGN_NAME).v
export SDC_FILE = $(EVF_SDC)
export VERILOG_DEFINES = -DEVF_FLOP=$(EVF_FLOP) $(EVF_DEFINES)
export VERILOG_INCLUDE_DIRS = $(EVF_ROOT)/designs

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
# flow, not found later by the sign-off STA (views/evalflop.mk gives our Liberty of each corner beside the
# kit's; a corner the library has no file for stops here).
export CORNERS = $(EVF_CORNERS)
$(foreach c,$(EVF_CORNERS),$(if $(filter $(c),$(EVALFLOP_CORNERS)),,$(error corner $(c): views/evalflop.mk has no evalflop Liberty of it)))
# Hold repair with margin to spare, every block: with no margin, the placement-time parasitics ORFS
# repairs with left ser8's rst -> counter paths 15 ps short of hold at the slowest corner at signoff (OpenRCX
# SPEF, tspc hold 66 ps there), and allcells' din -> g17 (evf_etspcnand_2 B, hold 91 ps there) 23 ps
# short once the hold rise/fall constraints were named the Liberty way.
export HOLD_SLACK_MARGIN = $(EVF_HOLD_MARGIN)

# The generated clocks of the signoff STA at counter flops' Q pins (ser8 c2/c4/c8/wclk, des8 c8, and ser8's
# within ser8div) are not in SDC_FILE: OpenROAD's clock_tree_synthesis dies (signal 11) on ser8's and des8's.
# ser8div's bit clock bclk, at the divider cell's Q, is in it (block.ser8div, before_cts): CTS builds its
# tree. A block whose EVF_DERIVED_SDC holds
# constraints reads them right after CTS (flow/orfs/post_cts.tcl: a last repair_design while their nets are
# data nets, then the generated clocks, propagated, and setup/hold repair again with HOLD_SLACK_MARGIN,
# detailed placement), so 4_cts.sdc and every later stage (global route's repair_timing, the final SDC)
# time the word registers against their own clock, as the signoff STA does. A block without generated
# clocks (a file of comments only) runs ORFS without the hook.
$(if $(wildcard $(EVF_DERIVED_SDC)),,$(error EVF_DERIVED_SDC=$(EVF_DERIVED_SDC): no such file))
# In the hook's timing repair the kit's delay cells are not used (EVF_POST_CTS_DONT_USE, Liberty cell
# names): a path to a des8 word register (sh[k].u_sr on clk -> sh[k].u_w on c8) has half a bit period
# between its setup and hold edges. With them, RSZ put sg13g2_dlygate4sd3_1 (0.61 ns at the slow corner)
# on seven of the eight paths and undid the same move on sh[5] (0.59 ns of setup slack there), leaving its
# hold at -0.0008 ns at signoff (ss); with kit buffers every hold is met. The other repairs keep ORFS's
# choice.
export EVF_POST_CTS_DONT_USE = sg13g2_dlygate*
ifneq ($(shell grep -sv '^[[:space:]]*\(#\|$$\)' $(EVF_DERIVED_SDC)),)
export POST_CTS_TCL = $(EVF_ROOT)/flow/orfs/post_cts.tcl
endif
