# Behavioural Verilog models and schematic-level sizing benches (owner: models/CDL).
# make verilog-check      Icarus + Yosys read verilog/evalflop.v cleanly
# make schematic-check    ngspice benches per cell on the hand-written CDL (sim/schematic/bench.py):
#                         96-cycle random-D run vs the Icarus model, divide-by-2, dominance of the
#                         ratioed / N-MOS-like blocks; one result per cell (check "schematic").
SCH_DIR := $(BUILD)/sim/schematic
# Transient corners of the schematic bench: the characterised corners are checked on the extracted
# netlists by `make postlayout`, so the schematic runs cover the others (spec/evalflop.toml
# flow.schematic; all of them: SCH_TRAN_CORNERS=tt,ss,ff,sf,fs). Comma-separated (EVF_TRAN_CORNERS).
SCH_TRAN_CORNERS ?= $(call csv,$(SPEC_SCHEMATIC_CORNERS))

.PHONY: schematic-check verilog-check
TEST_TARGETS += schematic-check verilog-check
EXPECT += $(addprefix schematic/,$(FLOP_CELLS)) verilog/evalflop.v

SCH_CELL := $(addprefix schematic-cell-,$(FLOP_CELLS))
.PHONY: $(SCH_CELL)
schematic-check: $(SCH_CELL)

# one ngspice at a time per cell job; run in parallel with -j (make test uses -j$(JOBS)). Phony: each gate
# runs the bench and writes the result again (a stamp made by an earlier run would hide the result).
$(SCH_CELL): schematic-cell-%:
	@rm -rf $(SCH_DIR)/$*; mkdir -p $(SCH_DIR)/$*
	@if EVF_TRAN_CORNERS=$(SCH_TRAN_CORNERS) flow/stagetime.sh schematic-$* $(PYTHON_EXE) sim/schematic/bench.py $* $(SCH_DIR)/$* > $(SCH_DIR)/$*.log 2>&1; \
	  then flow/result.sh schematic $* pass $(SCH_DIR)/$*/report.txt; \
	  else flow/result.sh schematic $* fail $(SCH_DIR)/$*/report.txt; fi

verilog-check:
	@mkdir -p $(BUILD)/sim/verilog
	@if iverilog -g2012 -Wall -o $(BUILD)/sim/verilog/evalflop.vvp verilog/evalflop.v > $(BUILD)/sim/verilog/check.log 2>&1 && \
	    yosys -q -p "read_verilog verilog/evalflop.v; hierarchy; proc" >> $(BUILD)/sim/verilog/check.log 2>&1 && \
	    ! grep -qi 'warning' $(BUILD)/sim/verilog/check.log; \
	  then flow/result.sh verilog evalflop.v pass $(BUILD)/sim/verilog/check.log; \
	  else flow/result.sh verilog evalflop.v fail $(BUILD)/sim/verilog/check.log; fi
