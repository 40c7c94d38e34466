# Merged-logic flops (issue 8): evf_<t>xor_*, evf_<t>mux_*, evf_<t>nand_* for t = tspc, c2mos, etspc.
# They go through every check of the other cells by their CDL (layout, DRC, LVS, PEX, postlayout with
# one pseudo-random stream per data input, rules, schematic bench). This file adds the damaged copy
# the issue asks for: the mux-flop evf_tspcmux_1 with the port texts S and D0 swapped in its layout
# (the two inputs of an asymmetric cell exchanged). It must be caught
#   - by kit LVS (damage-lvs-swapsd0: mismatch against the good CDL), and
#   - by simulation (damage-sim-swapsd0: the post-layout check on the damaged copy's extraction
#     disagrees with the Verilog model in at least one cycle).
MUX_DAMAGE_CELL ?= $(firstword $(filter evf_tspcmux_1,$(CELLS)))

.PHONY: damage-lvs-swapsd0 damage-sim-swapsd0
damage-check: $(if $(MUX_DAMAGE_CELL),damage-lvs-swapsd0 damage-sim-swapsd0)
EXPECT += $(if $(MUX_DAMAGE_CELL),damage/damage_swapsd0_$(MUX_DAMAGE_CELL) damage/sim-swapsd0-$(MUX_DAMAGE_CELL))
$(BUILD)/damage/%_swapsd0.gds: $(CELLS_STAMP) $(KL)/damage.py
	@$(KPY) $(KL)/damage.py swaptext $(CELL_GDS_DIR)/$*.gds $* $@ S D0
damage-lvs-swapsd0: $(BUILD)/damage/$(MUX_DAMAGE_CELL)_swapsd0.gds lvs-cell-$(MUX_DAMAGE_CELL)
	@flow/stagetime.sh "damage lvs swapsd0" $(KPY) $(KL)/lvs.py damage_swapsd0_$(MUX_DAMAGE_CELL) $< $(MUX_DAMAGE_CELL) $(CELL_CDL_DIR)/$(MUX_DAMAGE_CELL).cdl --check damage --expect-mismatch
# caught = the damaged extraction has the good cell's ports (a clean swap, no label merged away),
# simulates (compared cycles > 0) and disagrees with the model in at least one cycle
# (PEX_DIR and CHARZ_PL are set in mk/pex.mk, read after this file: prerequisites name the files)
damage-sim-swapsd0: $(BUILD)/damage/$(MUX_DAMAGE_CELL)_swapsd0.gds $(BUILD)/pex/$(MUX_DAMAGE_CELL).spice target/release/charz-postlayout
	@d=$(BUILD)/damage/swapsd0; rm -rf $$d; mkdir -p $$d/pex; \
	flow/magic/extract.sh $< $(MUX_DAMAGE_CELL) $$d/pex > $$d/extract.log 2>&1; \
	flow/stagetime.sh "damage sim swapsd0" $(CHARZ_PL) --pex $$d/pex --out $$d/postlayout --report $$d/postlayout.tsv \
	  --verilog verilog/evalflop.v --corners tt --jobs 1 $(MUX_DAMAGE_CELL) > $$d/run.log 2>&1; \
	ports() { grep -i -m1 '^\.subckt' $$1 | tr ' ' '\n' | tail -n +3 | sort | paste -sd' '; }; \
	if [ "$$(ports $$d/pex/$(MUX_DAMAGE_CELL).spice)" = "$$(ports $(PEX_DIR)/$(MUX_DAMAGE_CELL).spice)" ] && \
	  awk -F'\t' 'NR>1 && $$12=="fail" && $$3>0 && $$5>0 {f=1} END {exit !f}' $$d/postlayout.tsv; then \
	  flow/result.sh damage sim-swapsd0-$(MUX_DAMAGE_CELL) pass $$d/postlayout.tsv; \
	else flow/result.sh damage sim-swapsd0-$(MUX_DAMAGE_CELL) fail $$d/postlayout.tsv; fi
