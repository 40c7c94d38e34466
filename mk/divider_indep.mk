# The divider's figures checked by an independent bench (sim/divider/bench.py: its own ngspice decks on the extracted
# netlist, ideal ramps straight on the pins, its own reading of the waveforms and of the Liberty; nothing of
# crates/charz). The bench constants are [bench.divider_indep] of the specification.
#   make divider-indep-fmax      (test) the highest input frequency in each modulus at each characterised corner,
#                                bisected to 1 % on a continuous scale from both ends of its range, against the
#                                characteriser's figures of this gate ($(REGEN)/divider.tsv, which the reports
#                                publish): the farthest the two boundaries can be apart within their intervals
#                                (the figure's grid step included) at most limit.char_tolerance of the figure;
#                                result divider-indep/<cell>-fmax-<corner>
#   make divider-indep-ckq       (test) CK -> Q rise and fall at each characterised corner at a point between the
#                                Liberty grid points and at the grid's four corners against that corner's
#                                committed Liberty (bilinear, own reader), every transition within
#                                limit.arc_tolerance; result divider-indep/<cell>-ckq-<corner>. Then a copy of the
#                                first corner's Liberty with the cell's cell_rise and cell_fall halved
#                                (tests/cases/divider_indep/halved.patch, a deliberate test bug applied to a copy
#                                under build/) must fail the same comparison: damage/divider-indep-halved-<cell>
#   make divider-indep-setuphold (test) MC setup and hold at the first characterised corner at the smallest
#                                transitions: MC changed the margin of the specification on the safe side of the
#                                Liberty value must be taken, the margin on the other side must not (or the
#                                function breaks); result divider-indep/<cell>-setuphold-<corner>
#   make divider-indep-cases     (test) the comparisons' own cases (tests/cases/divider_indep/*/: just inside and
#                                just past each limit on each side, worst values in both orders, missing and
#                                garbled figures, measurements and Liberty files); result divider-indep-case/<case>;
#                                and the bench's unit tests (sim/divider/bench_test.py: waveform reading, counting,
#                                interpolation, Liberty reader, setup/hold outcome): divider-indep-case/unit-tests
# Run alone (without the layout and extraction build/pex.stamp stands for, when build/pex is there):
#   make -o build/pex.stamp divider-indep-check
DIVI := sim/divider/bench.py
DIVI_DIR := $(BUILD)/divider-indep
DIVI_CELLS := $(DIV_CELLS)
DIVI_CORNERS := $(SPEC_CHARACTERISED_CORNERS)
DIVI_SH_CORNER := $(firstword $(SPEC_CHARACTERISED_CORNERS))
# the characteriser's figures of this gate (mk/divider.mk measures them again in make test)
DIVI_FIGURES ?= $(REGEN)/divider.tsv
DIVI_HALVED_PATCH := tests/cases/divider_indep/halved.patch
DIVI_CASES := $(sort $(notdir $(patsubst %/expect,%,$(wildcard tests/cases/divider_indep/*/expect))))

.PHONY: divider-indep-check divider-indep-fmax divider-indep-ckq divider-indep-setuphold divider-indep-cases
divider-indep-check: divider-indep-fmax divider-indep-ckq divider-indep-setuphold divider-indep-cases
TEST_TARGETS += $(if $(DIVI_CELLS),divider-indep-fmax divider-indep-ckq divider-indep-setuphold) divider-indep-cases
EXPECT += $(foreach c,$(DIVI_CELLS),$(foreach k,$(DIVI_CORNERS),divider-indep/$(c)-fmax-$(k) divider-indep/$(c)-ckq-$(k)) \
  divider-indep/$(c)-setuphold-$(DIVI_SH_CORNER) damage/divider-indep-halved-$(c)) \
  $(addprefix divider-indep-case/,$(DIVI_CASES) unit-tests)

# one result per item from the comparison's lines ("<item> pass|fail: why"); an item without its line fails
divi_results = for i in $(2); do if grep -q "^$$i pass:" $(1); then st=pass; else st=fail; fi; \
  flow/result.sh divider-indep $$i $$st $(1); done

divider-indep-fmax: $(PEX_STAMP) $(DIVI_FIGURES)
	@for c in $(DIVI_CELLS); do d=$(DIVI_DIR)/fmax/$$c; rm -rf $$d; mkdir -p $$d; \
	  flow/stagetime.sh divider-indep-fmax python3 $(DIVI) fmax --pex $(PEX_DIR) --corners $(call csv,$(DIVI_CORNERS)) \
	    --out $$d --jobs $(JOBS) $$c > $$d/run.log 2>&1; \
	  python3 $(DIVI) compare-fmax --figures $(DIVI_FIGURES) --measured $$d/fmax.tsv --corners $(call csv,$(DIVI_CORNERS)) \
	    $$c > $$d/compare.txt 2>&1; tail -1 $$d/run.log; cat $$d/compare.txt; \
	  $(call divi_results,$$d/compare.txt,$(foreach k,$(DIVI_CORNERS),$$c-fmax-$(k))); done

divider-indep-ckq: $(PEX_STAMP)
	@for c in $(DIVI_CELLS); do for kl in $(foreach k,$(DIVI_CORNERS),$(k):$(call evf_lib,$(k))); do \
	  k=$${kl%%:*}; lib=$${kl#*:}; d=$(DIVI_DIR)/ckq/$$c-$$k; rm -rf $$d; mkdir -p $$d; \
	  flow/stagetime.sh divider-indep-ckq-$$k python3 $(DIVI) ckq --pex $(PEX_DIR) --lib $$lib --corner $$k \
	    --out $$d --jobs $(JOBS) $$c > $$d/run.log 2>&1; \
	  python3 $(DIVI) compare-ckq --lib $$lib --measured $$d/ckq.tsv $$c > $$d/compare.txt 2>&1; \
	  tail -1 $$d/run.log; cat $$d/compare.txt; $(call divi_results,$$d/compare.txt,$$c-ckq-$$k); done; \
	  k=$(firstword $(DIVI_CORNERS)); h=$(DIVI_DIR)/halved/$$c; rm -rf $$h; mkdir -p $$h; lib=$(call evf_lib,$(firstword $(DIVI_CORNERS))); \
	  cp $$lib $$h/$$(basename $$lib); \
	  if patch -s --fuzz=0 -d $$h $$(basename $$lib) < $(DIVI_HALVED_PATCH) > $$h/patch.log 2>&1; then \
	    python3 $(DIVI) compare-ckq --lib $$h/$$(basename $$lib) --measured $(DIVI_DIR)/ckq/$$c-$$k/ckq.tsv $$c > $$h/compare.txt 2>&1; \
	    rc=$$?; else rc=patch; echo "$(DIVI_HALVED_PATCH) does not apply to $$lib (the Liberty changed: write the patch again)" \
	    > $$h/compare.txt; fi; \
	  if [ "$$rc" = 1 ] && grep -q "^$$c-ckq-$$k fail:" $$h/compare.txt; then st=pass; else st=fail; fi; \
	  flow/result.sh damage divider-indep-halved-$$c $$st $$h/compare.txt; \
	  echo "damaged copy divider-indep-halved-$$c (cell_rise and cell_fall halved): $$([ $$st = pass ] && echo caught || echo 'NOT caught')"; done

divider-indep-setuphold: $(PEX_STAMP)
	@for c in $(DIVI_CELLS); do k=$(DIVI_SH_CORNER); lib=$(call evf_lib,$(DIVI_SH_CORNER)); d=$(DIVI_DIR)/setuphold/$$c-$$k; \
	  rm -rf $$d; mkdir -p $$d; \
	  flow/stagetime.sh divider-indep-setuphold python3 $(DIVI) setuphold --pex $(PEX_DIR) --lib $$lib \
	    --corner $$k --out $$d --jobs $(JOBS) $$c > $$d/run.log 2>&1; \
	  python3 $(DIVI) compare-setuphold --lib $$lib --measured $$d/setuphold.tsv $$c > $$d/compare.txt 2>&1; \
	  tail -1 $$d/run.log; cat $$d/compare.txt; $(call divi_results,$$d/compare.txt,$$c-setuphold-$$k); done

divider-indep-cases:
	@bash sim/divider/cases.sh $(DIVI_DIR)/cases $(DIVI_CASES)
	@if python3 sim/divider/bench_test.py > $(DIVI_DIR)/cases/unit-tests.txt 2>&1; then st=pass; else st=fail; fi; \
	  flow/result.sh divider-indep-case unit-tests $$st $(DIVI_DIR)/cases/unit-tests.txt; \
	  echo "divider-indep unit tests: $$st ($$(tail -1 $(DIVI_DIR)/cases/unit-tests.txt))"
