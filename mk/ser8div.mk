# ser8div: ser8 clocked from the divide-by-4/5 cell (designs/ser8div, block.ser8div of spec/evalflop.toml), built,
# routed and checked as every block (mk/designs.mk: ORFS in its build mode mc0, kit DRC and LVS, STA at every
# block_sta corner in both modes, the rule checker); here:
#   design-sim-ser8div     (test, in designs-check) the routed ser8div and the routed des8 in one Icarus bench
#                          (flow/designs/ser8div_sim.sh, verilog/tb/tb_ser8div.v; the divider's Verilog model,
#                          its phase set through the hierarchy), once with mc = 0 and once with mc = 1: the bit
#                          clock counted in input periods (4 / 5, high 2) and 160 random words bit-exact through
#                          ser8div -> des8. Result designs-sim/ser8div_<FLOP>
#   ser8div-damage         (test) the bench on the RTL as written (ser8div-rtl/ser8div, must pass: the just-inside
#                          twin) and on copies with the divider's MC tied low (tests/cases/ser8div/mc-tied.patch: the
#                          mc = 1 run must fail on the bit-clock count) and the word rotated by one bit
#                          (din-rotated.patch: the words must differ), damage/ser8div-<copy>
#   design-tran-ser8div    (test, in designs-check) Magic extraction of the routed block (flow/magic/extract.sh),
#                          then one ngspice transient at tt of the divider's own extraction on the block's first
#                          clock stage (flow/designs/ser8div_tran.py: its Q on the extracted bit-clock net and the
#                          cells on it, mc 0 then 1, each output period counted in input periods). Result
#                          designs-tran/ser8div_<FLOP>; stage "tran block ser8div <FLOP>"
#   ser8div-tran-unit      (test) the unit tests of that transient's check and deck (flow/designs/ser8div_tran_test.py)
.PHONY: design-sim-ser8div ser8div-damage design-tran-ser8div ser8div-tran-unit
S8D := ser8div
S8D_BUILT := $(filter $(S8D),$(BLOCKS))
S8D_DIR := $(BUILD)/ser8div
S8D_DAMAGES := mc-tied din-rotated
# what catches each damaged copy: the bench's FAIL line of that kind
S8D_CAUGHT_mc-tied := ^FAIL ser8div mc=1: .* [1-9][0-9]* not of 5 input periods
S8D_CAUGHT_din-rotated := ^FAIL ser8div mc=[01]: des8 words never equal

ifneq ($(S8D_BUILT),)
designs-check: design-sim-ser8div design-tran-ser8div
TEST_TARGETS += ser8div-damage ser8div-tran-unit
EXPECT += designs-sim/ser8div_$(FLOP) designs-tran/ser8div_$(FLOP) ser8div-rtl/ser8div \
  $(foreach d,$(S8D_DAMAGES),damage/ser8div-$(d)) ser8div-tran-unit/tests
endif

design-sim-ser8div: design-flow-ser8div design-flow-des8
	@mkdir -p $(DES_REP); rep=$(DES_REP)/sim_ser8div_$(FLOP).txt; \
	if flow/designs/ser8div_sim.sh $(call rundir,ser8div)/sim $(call res,ser8div)/6_final.v $(call res,des8)/6_final.v > $$rep 2>&1; \
	then flow/result.sh designs-sim ser8div_$(FLOP) pass $$rep; else flow/result.sh designs-sim ser8div_$(FLOP) fail $$rep; fi; \
	grep -h "^PASS\|^FAIL" $$rep | cut -c1-160 || tail -3 $$rep

# the bench on the RTL (ser8div.v reading ser8.v, des8.v; flops from verilog/evalflop.v) and on the damaged copies,
# each patch applied to a copy under build/, never to designs/
ser8div-damage:
	@d=$(S8D_DIR)/rtl; rm -rf $$d; mkdir -p $$d; \
	if flow/designs/ser8div_sim.sh $$d/sim designs/ser8div/ser8div.v designs/des8/des8.v > $$d/report.txt 2>&1; then st=pass; else st=fail; fi; \
	flow/result.sh ser8div-rtl ser8div $$st $$d/report.txt; echo "ser8div-rtl (the RTL as written, both moduli): $$st"
	@$(foreach x,$(S8D_DAMAGES),c=$(S8D_DIR)/$(x); rm -rf $$c; mkdir -p $$c; cp designs/ser8div/ser8div.v $$c/; \
	  if ! patch -s --fuzz=0 -d $$c ser8div.v < tests/cases/ser8div/$(x).patch > $$c/report.txt 2>&1; then \
	    echo "ser8div-$(x): the patch does not apply (NOT PLANTED)" >> $$c/report.txt; st=fail; \
	  elif cmp -s $$c/ser8div.v designs/ser8div/ser8div.v; then echo "ser8div-$(x): the patch changed nothing" >> $$c/report.txt; st=fail; \
	  elif flow/designs/ser8div_sim.sh $$c/sim $$c/ser8div.v designs/des8/des8.v >> $$c/report.txt 2>&1; then st=fail; \
	  elif grep -q "$(S8D_CAUGHT_$(x))" $$c/report.txt; then st=pass; \
	  else echo "ser8div-$(x): the bench failed, but not on what this copy breaks ($(S8D_CAUGHT_$(x)))" >> $$c/report.txt; st=fail; fi; \
	  flow/result.sh damage ser8div-$(x) $$st $$c/report.txt; \
	  echo "damage ser8div-$(x): $$([ $$st = pass ] && echo caught || echo NOT CAUGHT): $$(grep -h '^FAIL' $$c/report.txt | head -1 | cut -c1-120)";)

# the block's extraction (as prbs7's), then the transient (again when the specification changes: its bench
# constants, the block's input period). `|| true` only lets make go on to design-tran-ser8div, which writes
# the result: a failed extraction leaves no netlist (removed first), a failed or crashed transient no
# summary.tsv or one whose last line is not pass, and each records designs-tran/ser8div_<FLOP> as fail
$(call rundir,ser8div)/pex/ser8div.spice: $(call rundir,ser8div)/flow.stamp flow/magic/extract.sh flow/magic/extract.tcl
	@rm -f $@; if [ -f $(call res,ser8div)/6_final.gds ]; then flow/stagetime.sh "pex block ser8div $(FLOP)" \
	  flow/magic/extract.sh $(call res,ser8div)/6_final.gds ser8div $(@D) || true; fi
$(call rundir,ser8div)/tran/summary.tsv: $(call rundir,ser8div)/pex/ser8div.spice $(PEX_STAMP) flow/designs/ser8div_tran.py \
    flow/designs/rawfile.py $(SPEC)
	@d=$(call rundir,ser8div); rm -rf $$d/tran; mkdir -p $$d/tran; \
	flow/stagetime.sh "tran block ser8div $(FLOP)" $(PYTHON_EXE) flow/designs/ser8div_tran.py $$d/pex/ser8div.spice \
	  $(PEX_DIR)/evf_tspcdiv45_1.spice $$d/tran > $$d/tran/run.log 2>&1 || true
design-tran-ser8div: $(call rundir,ser8div)/tran/summary.tsv
	@d=$(call rundir,ser8div); rep=$$d/tran/report.txt; [ -f $$rep ] || rep=$$d/tran/run.log; \
	if [ -f $< ] && [ "$$(tail -1 $< | cut -f6)" = pass ]; then flow/result.sh designs-tran ser8div_$(FLOP) pass $$rep; \
	else flow/result.sh designs-tran ser8div_$(FLOP) fail $$rep; fi; head -2 $$rep | cut -c1-200

ser8div-tran-unit:
	@mkdir -p $(S8D_DIR)
	@if python3 flow/designs/ser8div_tran_test.py > $(S8D_DIR)/tran-unit.txt 2>&1; then st=pass; else st=fail; fi; \
	  flow/result.sh ser8div-tran-unit tests $$st $(S8D_DIR)/tran-unit.txt; echo "ser8div-tran-unit: $$(tail -3 $(S8D_DIR)/tran-unit.txt | tr '\n' ' ')"
