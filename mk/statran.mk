# The Liberty setup/hold constraint tables checked by OpenSTA against transient simulation.
#   make sta-tran-check  (test) flow/liberty/sta_tran.py on every flop cell (LIB_FLOPS, mk/liberty.mk) at
#                        each characterised corner (STATRAN_CORNERS): at the four corners of each data pin's
#                        setup/hold rise/fall table ((smallest, largest data transition) x (smallest, largest
#                        clock transition), ideal ramps of those transitions on the pins), the table's entry L
#                        of the committed Liberty is placed at L - 5, L + 5 and L + 15 ps (measured at the
#                        pins) in every state of the other data inputs; OpenSTA's slack of that check at
#                        those transitions must agree with the transient (met: every state passes;
#                        violated: some state fails). Independent of crates/charz: own decks from the
#                        Liberty header's bench. One result `sta-tran <cell>-<corner>`;
#                        build/liberty/statran/<corner>/{summary,cases}.tsv. A cell the file leaves
#                        out passes only as a withdrawn cell named there as left out (it does not work
#                        at some corner: no figure is claimed, flow/dont_use.sh). The divider cells
#                        (DIV_CELLS), whose MC tables views/lib/constraint.tsv holds, are not in LIB_FLOPS:
#                        this bench's copies judge a flop's captured D on Q after one edge, not a count, so
#                        it leaves them out (their tables: mk/divider.mk, divider-constraints).
#                        Then five damaged copies (flow/liberty/damage_lib.py), each run on the damaged
#                        cell and corner only (a deck whose inputs are byte for byte one of that corner's
#                        run above takes its results: --reuse; the decks of the damaged entries run);
#                        caught = the check disagrees on an item damage_lib names (the damaged pin, check,
#                        edge, and table corner where one entry is damaged); results
#                        `damage sta-tran-damaged-<what>-caught`:
#                          swap       the hold rise/fall tables of DAMAGE_SWAP_CELL exchanged, every entry
#                                     (the bug the check found in the files of 1158da8, named by the edge
#                                     before the clock: a writer's naming is table-wide),
#                          setup      one setup entry (DAMAGE_SETUP_AT) replaced by the minimum over the
#                                     states (views/lib/constraint.tsv): an entry that is not the worst
#                                     over them,
#                          flip       a hold table's sign flipped, every entry (a sign convention is
#                                     table-wide; the smallest-transition entry is -35 ps and more from 0),
#                          swap-slew  the (smallest, smallest) and (largest, largest) entries of a setup
#                                     table exchanged (they differ by far more than the 5 ps margin),
#                          table-min  a whole table replaced by its smallest entry (one transition's
#                                     figure written over the table).
# Run alone (without the layout and extraction that build/pex.stamp stands for, when build/pex is there):
#   make -o build/pex.stamp sta-tran-check
STATRAN := flow/liberty/sta_tran.py
# its deck runner (ngspice's shared library: a time-dependent maximum step)
STATRAN_SPICE := flow/liberty/sta_tran_spice.py
STATRAN_DIR := $(BUILD)/liberty/statran
# the characterised corners (spec/evalflop.toml flow.characterised), each with its Liberty file; the
# damaged copies run at the first of them
STATRAN_CORNERS ?= $(SPEC_CHARACTERISED_CORNERS)
$(foreach k,$(SPEC_CORNERS),$(if $(SPEC_CORNER_$(k)_LIBERTY),\
  $(eval STATRAN_LIB_$(k) := $(call evf_lib,$(k)))))
DAMAGE_CORNER ?= $(firstword $(SPEC_CHARACTERISED_CORNERS))
# the damaged copies read the decks of that corner's run of the same recipe (never an older one's)
DAMAGE_REUSE = $(if $(filter $(DAMAGE_CORNER),$(STATRAN_CORNERS)),--reuse $(STATRAN_DIR)/$(DAMAGE_CORNER))
# the per-state constraint tables of the characteriser (setup: the minimum over states)
DAMAGE_CONSTRAINT_TSV ?= $(LIB_DIR)/constraint.tsv
DAMAGE_SWAP_CELL ?= evf_tspc_1
DAMAGE_SWAP_PIN ?= D
# evf_tspcmux_1 D0 setup fall at the smallest transitions, tt: 131 ps with D1 = 0, 171 ps with D1 = 1
# (the scalar bench); the minimum is the damaged value
DAMAGE_SETUP_CELL ?= evf_tspcmux_1
DAMAGE_SETUP_PIN ?= D0
DAMAGE_SETUP_EDGE ?= fall
DAMAGE_SETUP_AT ?= min,min
# evf_c2mos_1: its hold rise and fall differ by 54 ps, so a flipped value is far from either
DAMAGE_FLIP_CELL ?= evf_c2mos_1
DAMAGE_FLIP_PIN ?= D
DAMAGE_FLIP_EDGE ?= rise
# evf_tspc_1 D setup fall: 76 ps at the smallest transitions, about 280 ps at the largest (tt)
DAMAGE_SLEW_CELL ?= evf_tspc_1
DAMAGE_SLEW_PIN ?= D
DAMAGE_SLEW_CHECK ?= setup
DAMAGE_SLEW_EDGE ?= fall
DAMAGE_MIN_CELL ?= evf_tspc_1
DAMAGE_MIN_PIN ?= D
DAMAGE_MIN_CHECK ?= setup
DAMAGE_MIN_EDGE ?= rise
STATRAN_DAMAGES := swap setup flip swap-slew table-min

.PHONY: sta-tran-check sta-tran-unit
TEST_TARGETS += sta-tran-check sta-tran-unit
# the unit tests of the table reader, the placement, the step caps and the damages (no simulation)
EXPECT += sta-tran-unit/tests
sta-tran-unit:
	@mkdir -p $(STATRAN_DIR)
	@if python3 flow/liberty/sta_tran_test.py > $(STATRAN_DIR)/unit.txt 2>&1; then st=pass; else st=fail; fi; \
	  flow/result.sh sta-tran-unit tests $$st $(STATRAN_DIR)/unit.txt; echo "sta-tran-unit: $$(tail -3 $(STATRAN_DIR)/unit.txt | tr '\n' ' ')"

EXPECT += $(foreach k,$(STATRAN_CORNERS),$(addsuffix -$(k),$(addprefix sta-tran/,$(LIB_FLOPS)))) \
  $(foreach w,$(STATRAN_DAMAGES),damage/sta-tran-damaged-$(w)-caught)

# A crashed or missing run leaves no summary.tsv (the script removes it first and writes it last), so
# its cells fail; the exit status says only whether all cases agree and is not needed here.
sta-tran-check: $(PEX_STAMP) $(STATRAN) $(STATRAN_SPICE) flow/liberty/sta_tran.tcl flow/liberty/damage_lib.py
	@mkdir -p $(STATRAN_DIR)
	@for kl in $(foreach k,$(STATRAN_CORNERS),$(k):$(STATRAN_LIB_$(k))); do \
	  k=$${kl%%:*}; lib=$${kl#*:}; \
	  d=$(STATRAN_DIR)/$$k; rm -f $$d/summary.tsv; \
	  here=$$(flow/liberty/in_lib.sh in $$lib $(LIB_FLOPS)); out=$$(flow/liberty/in_lib.sh out $$lib $(LIB_FLOPS)); \
	  flow/stagetime.sh sta-tran-$$k python3 $(STATRAN) --lib $$lib --corner $$k --pex $(PEX_DIR) --out $$d \
	    --jobs $(JOBS) $$here > $(STATRAN_DIR)/$$k.log 2>&1; \
	  tail -1 $(STATRAN_DIR)/$$k.log; \
	  for c in $$out; do \
	    if flow/dont_use.sh $$c $$lib > $(STATRAN_DIR)/$$c-$$k.left-out.txt 2>&1; then st=pass; else st=fail; fi; \
	    flow/result.sh sta-tran $$c-$$k $$st $(STATRAN_DIR)/$$c-$$k.left-out.txt; \
	    echo "sta-tran $$c-$$k: not in $$lib: $$st ($$(tail -1 $(STATRAN_DIR)/$$c-$$k.left-out.txt | cut -c1-140))"; \
	  done; \
	  for c in $$here; do \
	    if awk -F'\t' -v c=$$c -v k=$$k '$$1==c && $$2==k && $$3=="pass" {f=1} END {exit !f}' $$d/summary.tsv 2>/dev/null; \
	    then st=pass; else st=fail; fi; \
	    flow/result.sh sta-tran $$c-$$k $$st $$d/summary.tsv; \
	  done; \
	  if [ -f $$d/summary.tsv ]; then cut -f1-5,10 $$d/summary.tsv | column -t -s $$'\t'; \
	  else echo "sta-tran $$k: no summary (see $(STATRAN_DIR)/$$k.log)"; fi; \
	done
	@k=$(DAMAGE_CORNER); lib=$(STATRAN_LIB_$(DAMAGE_CORNER)); dd=$(STATRAN_DIR)/damaged; mkdir -p $$dd; \
	damaged() { what=$$1 cell=$$2; shift 2; \
	  rm -rf $$dd/$$what; mkdir -p $$dd/$$what; \
	  if python3 flow/liberty/damage_lib.py --lib $$lib --out $$dd/$$what/$$what.lib --catch $$dd/$$what/catch.txt \
	      "$$@" > $$dd/$$what/damage.log 2>&1; then \
	    flow/stagetime.sh sta-tran-damaged-$$what python3 $(STATRAN) --lib $$dd/$$what/$$what.lib --corner $$k --pex $(PEX_DIR) --out $$dd/$$what \
	      --jobs $(JOBS) $(DAMAGE_REUSE) $$cell >> $$dd/$$what/damage.log 2>&1; fi; \
	  if [ -s $$dd/$$what/catch.txt ] && awk -F'\t' -v c=$$cell -v k=$$k 'FNR == NR {it[$$0 " "] = 1; next} \
	    $$1==c && $$2==k { n = split($$10, a, "; "); for (i = 1; i <= n; i++) for (x in it) if (index(a[i], x) == 1) f = 1 } \
	    END {exit !f}' $$dd/$$what/catch.txt $$dd/$$what/summary.tsv 2>/dev/null; then st=pass; else st=fail; fi; \
	  flow/result.sh damage sta-tran-damaged-$$what-caught $$st $$dd/$$what/damage.log; \
	  echo "damaged copy $$what ($$cell $$k, $$(grep -m1 '^damage_lib' $$dd/$$what/damage.log)): $$([ $$st = pass ] && echo caught || echo 'NOT caught')"; }; \
	damaged swap $(DAMAGE_SWAP_CELL) swap-hold --cell $(DAMAGE_SWAP_CELL) --pin $(DAMAGE_SWAP_PIN); \
	damaged setup $(DAMAGE_SETUP_CELL) setup-min --cell $(DAMAGE_SETUP_CELL) --pin $(DAMAGE_SETUP_PIN) \
	  --edge $(DAMAGE_SETUP_EDGE) --at $(DAMAGE_SETUP_AT) --constraint-tsv $(DAMAGE_CONSTRAINT_TSV) --corner $$k; \
	damaged flip $(DAMAGE_FLIP_CELL) flip-hold --cell $(DAMAGE_FLIP_CELL) --pin $(DAMAGE_FLIP_PIN) --edge $(DAMAGE_FLIP_EDGE); \
	damaged swap-slew $(DAMAGE_SLEW_CELL) swap-slew --cell $(DAMAGE_SLEW_CELL) --pin $(DAMAGE_SLEW_PIN) \
	  --check $(DAMAGE_SLEW_CHECK) --edge $(DAMAGE_SLEW_EDGE); \
	damaged table-min $(DAMAGE_MIN_CELL) table-min --cell $(DAMAGE_MIN_CELL) --pin $(DAMAGE_MIN_PIN) \
	  --check $(DAMAGE_MIN_CHECK) --edge $(DAMAGE_MIN_EDGE)
