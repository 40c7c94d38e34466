# evalflop

A flip-flop cell library and evaluation bench for the IHP SG13G2 130 nm open PDK: which single-phase
or static flop moves a bit through a serialiser or PRBS chain at 1.2 V for the least energy, once
parasitics are in. Layout is generated in Rust from hand-written CDL; the kit's own decks judge it.

## Quick start for a block designer

**The answer** (tt = `mos_tt`, 1.20 V, 25 C; extracted netlists, 1 GHz PRBS7 bench; `reports/comparison.md`,
regenerated and compared byte for byte by every `make test`):
- the winner is **`evf_tspc_1`** (TSPC): **20.9 fJ/bit**, mean clock-to-Q **114.8 ps**;
- the kit's `sg13g2_dfrbpq_1` in the same bench: 45.1 fJ/bit, 156.9 ps (the winner needs 46 % of its energy).

**Use it in an OpenROAD-flow-scripts block** (platform `ihp-sg13g2`). In this checkout, once:

```
make views        # the cell GDS under build/gds/; the LEF and Liberty files are committed under views/
```

then one line in the block's `config.mk`:

```
include /path/to/evalflop/views/evalflop.mk
```

It adds our LEF (`views/lef/evalflop.lef`), every cell's GDS, the Liberty of each corner we have
(`views/lib/evalflop_typ_1p20V_25C.lib` to `ADDITIONAL_TYP_LIBS`, `evalflop_slow_1p08V_125C.lib` to
`ADDITIONAL_SLOW_LIBS`; no fast corner yet) and, to `DONT_USE_CELLS`, every cell synthesis should not pick by
itself (`views/lib/dont_use.tsv`, with the reason for each; the datasheet shows the same table). With it:
- every rising-edge register becomes `evf_tspc_1`; the resizer may swap it for `evf_tspc_2` (one `cell_footprint`
  per family, and the platform's `MATCH_CELL_FOOTPRINT = 1`);
- a falling-edge register becomes `evf_tspc_1` behind a kit inverter on its clock: 29.7 fJ/bit against 99.7 for
  the falling-edge cell `evf_etspcf_1` (comparison, falling-edge registers);
- a synchronous reset or enable becomes logic in front of D; the library has no flop with an asynchronous
  reset, so such a register maps to the kit's flops;
- the other cells (E-TSPC, ratioed TSPC, C2MOS, the merged XOR/mux/NAND flops, `evf_inv_1`) are instantiated
  by name where wanted; `evf_tspcs_*` are withdrawn;
- the TSPC divide-by-4/5 `evf_tspcdiv45_1` is instantiated by hand (dont_use list: in `DONT_USE_CELLS`): CK on
  the fast clock, its Q stated as a generated clock (`-edges {1 5 9}` with MC = 0, `{1 5 11}` with MC = 1), as
  `designs/ser8div` does.

The winner is dynamic: keep the clock running, at least 4.64 MHz at `mos_ff` 1.32 V 125 C (datasheet, lowest
clock rate). Set `CORNERS = typ slow` so that ORFS repairs timing at both corners of our Liberty.

**What `make` writes**: everything under `build/` (git-ignored: cell GDS in `build/gds`, extractions in
`build/pex`, reports in `build/reports`, routed blocks in `build/designs`), and it regenerates the committed
views and reports (`views/lef`, `views/lib`, `reports/*.md`). **How long** on 2 cores (`taskset -c 0,1` of
an 8-core AMD EPYC): `make test` from a clean clone with an empty HOME (`.ci/run`) 2800 s at af1bc0c on an otherwise idle
machine (5522 CPU s, `reports/ci-times.md`), 2758 s at ecf78f5 (5418 CPU s;
table searches ran on six other cores for its first 20 minutes), 3149 s at b0bb54e (6187 CPU s; another
`make test` ran on five other cores for its first 46 minutes), 2791 s at 7e14721 on an otherwise idle machine (5506 CPU s, before the layout gates' cases), 2270 s at fc3c106 before the divider's
Liberty, figures and independent bench and the ser8div block; `make` from a clean clone 7962 s (2.2 h) at 2aa5668 on cores 6,7 of the same machine,
7470 s of it the setup/hold table searches (14030 ngspice runs, 14334 CPU s), which `make test` does not repeat;
every committed view and report it wrote again came out byte for byte as committed but `reports/bench-char.md`
(the wall seconds of its timing bench).

## Set-up on a fresh machine

```
make
make test
```

`make` builds every cell and view into `build/` (git-ignored); `make test` runs the full check and
ends with the line `N passed, M failed`. Both expect the machine's EDA tools (KLayout with `$PYTHON_EXE`'s
klayout module, Magic, ngspice with its shared library `libngspice.so.0`, Icarus, Yosys, OpenROAD, OpenSTA,
ORFS in `$FLOW_HOME`) and the kit under
`$PDK_ROOT/ihp-sg13g2`; make sets `PDK=ihp-sg13g2` itself, stops at once if the kit is not there, and
refuses any other kit name (`make PDK=nokit` is an error). `.ci/run` calls `make test`. On a new machine
(even with an empty HOME, `HOME=$(mktemp -d) CI=true bash .ci/run </dev/null`) it first installs what is
missing by Debian package name, Rust included (`cargo`, which brings `rustc`), fetches the crates
into `build/cargo-home`, and checks that the EDA tools and the kit files the checks read are present,
naming each one that is missing.

## The specification

`spec/evalflop.toml` is the one place where each corner (model section, supply, temperature, Liberty name,
ORFS name, interconnect data), measurement threshold, bench constant, gate limit and block constraint (clock
period, I/O delays, input transition, load, derates, max transition, capacitance and fanout) is typed, and it
holds the library's scope: every cell (with drives), block, corner, view and damaged copy promised, first
release and next, each with the result items that prove it built. Rust reads it through `tech::spec`
(compiled in), Python through `flow/spec.py` (`tomllib`), Make through `build/spec/spec.mk` and Tcl through
`build/spec/spec.tcl` (both written by `flow/spec.py`), and the blocks' SDC files are written from it
(`build/spec/sdc/<block>.sdc` for ORFS, `<block>_derived.sdc` with the counter-derived clocks, which ORFS
reads once the clock tree exists, `flow/orfs/post_cts.tcl`, and `<block>_signoff.sdc` with both). `make spec-check` greps `crates/ flow/ mk/ sim/
designs/` for its values typed again outside comments.

## The gate

- Before any check runs, `make test` writes the list of every result it expects
  (`build/results/expected.tsv`, from the `EXPECT` items of `mk/*.mk`, derived from the same variables
  the checks loop over; `make expected-list` writes it alone). Each check writes one result per item
  (`flow/result.sh`); the summary (`flow/results.sh`) fails an expected item without a result as
  `no result` (its check crashed or never ran) and a result the list does not hold as `unexpected`.
  Every check writes its results again on every run (no stamp stands for a result).
- `reports/open.tsv` is the one list of figures the project states but has not met and of the items the
  specification's scope promises but that are not yet built (figure, target, measured, why, issue).
  `make test` prints it before its summary line; `make open-check` (run by `make test` after every other
  check, on its results) fails when a report shows a gap (a `-` or an upper bound) without its row, when a
  scope item has no passing result for every item that proves it and no row (a row for an item with no
  result at all says `not built`), when a row is no longer a gap or names an item that passes, and when a
  cell's CDL is not in the scope.
  `make release VERSION=x.y.z` tags only when the list is empty, the tree clean and the last `make test`
  green.
- The gate's cost is budgeted in counts, which are the same on every machine: each stage that runs
  ngspice (`flow/stagetime.sh` names the stages) may run at most the ngspice decks and accepted transient
  time points that `[budget.stage]` of the specification gives it; `make budget-check` (run by `make test`
  after every other check) fails a stage over either count, a budgeted stage that did not run, and a stage
  or a run outside every stage that has no budget. `reports/ci-times.md` gives the wall and CPU seconds of
  every stage beside its counts (reported, never gated) and those of the run before the cut
  (`reports/ci-stages-before.tsv`).
- The STA gate of every block (`flow/orfs/sta_gate.sh`) compares OpenSTA's unrounded setup and hold slack
  with zero at each corner and allows no max slew, max capacitance, max fanout or minimum pulse width violation
  (the Liberty's `min_pulse_width` constraints: the kit flops' and our divider's clock pins). A block with
  modes (`block.<name>.modes` of the specification: `ser8div`'s two moduli) is built once, in its build mode,
  and analysed in every mode at each corner; the corner's item passes only when every analysis does.
- The gate's own cases (`make gate-check`, `make sta-gate-check`) sit just inside and just past each of
  these limits: a crashed check, a slack of -0.0004 ns, a max-slew violation, a minimum pulse width 0.0004 ns
  over the clock's pulses, one failing analysis of a block
  with modes (either one) or one missing, a release with one open row,
  a scope item with no result and no row, a row for an item that passes, a value of the specification
  typed again, a malformed specification.

## Targets

| target | what it does |
|---|---|
| `make cells` | lays out every `cdl/evf_*.cdl` (the flops, `evf_inv_1` and the divide-by-4/5 `evf_tspcdiv45_1`) into `build/gds/<cell>.gds` (`evalflop cells`); size table in `build/reports/cells-layout.tsv` |
| `make views` | what `views/evalflop.mk` reads beside the committed LEF and Liberty: the cell GDS under `build/gds` |
| `make include-check` | `views/evalflop.mk` read by make as a block's `config.mk` reads it gives ORFS the committed LEF, every cell's GDS, our Liberty of every characterised corner and every glob of `views/lib/dont_use.tsv` in `DONT_USE_CELLS`; copies with the GDS, LEF, Liberty or table missing or a row garbled stop make with an error naming them |
| `make synth-choice-check` | what `views/lib/dont_use.tsv` leaves to synthesis against this gate's measurements (`flow/synth_choice.py`): no row names the winner's family, and the cheaper correct falling-edge register at tt (`evf_etspcf_1`, or the winner behind a kit clock inverter, `kp_ckinv_evf_tspc_1` of the pair benches) is the one synthesis gets; the cases of `tests/cases/synth_choice/` (either side cheaper by 0.01 fJ, in both orders, a wrong Q sample, garbled inputs) give their stated verdicts |
| `make lef` | regenerates the committed `views/lef/evalflop.lef` from the layout |
| `make lef-check` | the committed LEF equals the one regenerated from the layout, and `evalflop lef-check` finds every pin's port equal to its pin shapes in the GDS (Metal1.pin and Metal2.pin, exactly: a router reaches a pin only where the LEF says) and SIZE equal to the prBoundary; then the cases of `tests/cases/lef/cases.tsv` (`tests/cases/lef/run.py`): `evf_tspc_1`'s D pin moved one grid step (5 nm) left, right, up and down and shrunk by one (an edge pulled in) must be caught naming cell and pin, the same transforms by 0 nm pass, and a missing or cut LEF or GDS is an error naming the file |
| `make drc` | kit `run_drc.py --no_density` (main and extra decks) on each cell, on a 4 x 2 array of each (all in one kit run, layouts 40 um apart and markers given back by position; `make drc-cell-X` runs one alone), and on a mixed row of every cell between kit cells, mirrored and not; `build/reports/drc.tsv`. The DRC cases of `tests/cases/drc/cases.tsv` ride in the same kit run as the cells and arrays (`flow/klayout/drc_cases.py` makes them under `build/drc-cases/`): Metal1, GatPoly and Activ space and width 5 nm under the kit rule (M1.b, M1.a, Gat.b, Gat.a, Act.b, Act.a) and the Activ enclosure of a Cont 5 nm short (Cnt.c), each flagged with its rule alone, beside twins exactly at the rule that are clean; a missing and a truncated GDS each fail by name with the rest of the batch judged; a kit report cut in half or with a marker without a position leaves no layout clean; `build/reports/drc-case.tsv`, the rule, limit and value of each in `build/drc-cases/cases.tsv` |
| `make lvs` | kit `run_lvs.py --run_mode=deep` of each cell against its hand-written CDL, the CDL's `.subckt` ports in the library's order (the Verilog model's, then VDD VSS: the kit matches ports by name); `build/reports/lvs.tsv`. `make lvs-cases` (tests/cases/lvs/cases.tsv): `evf_tspc_1` with one device's W and L one grid step (5 nm) past the kit deck's tolerance (none for the MOS devices; `make lvs-setup` reads it from the deck and compares it with the specification) on the CDL and on the drawn gate, D and CK swapped in the `.subckt` line, a Metal1 short and an extra device must mismatch, each beside a twin at the limit that matches; a missing or truncated layout, netlist or port-order model is a named no-result |
| `make xor-check` | KLayout XOR of Activ, GatPoly, Metal1 of each cell against every kit cell in each orientation a placer uses (R0, MX, MY, R180: mirrored about the kit cell's centre lines, re-aligned to its prBoundary corner; none may be equal; `build/reports/xor/<cell>.tsv` names the orientation of any match); its self-test (`tests/cases/xor/cases.tsv`, `tests/cases/xor/run.py`): copies of `sg13g2_dfrbpq_1` moved one grid step, mirrored MX, MY and turned R180 must be found equal in that orientation, one with an Activ shape moved one grid step different (its 0 nm twin equal), and our GDS or the kit's missing, cut or garbled an error naming the file |
| `make damage-check` | damaged copies (only contact of a node removed, D and CK texts swapped, a Via1 removed, the precharged node cut) must be caught by LVS and, for the cut node, post-layout simulation (the DRC's are the DRC cases of `make drc`) |
| `make pex` | Magic extraction of every cell and of the kit's `sg13g2_dfrbpq_1`, `sg13g2_dfrbp_1` into `build/pex/` |
| `make postlayout` | ngspice on each extracted flop at `mos_tt` 1.20 V 25 C and `mos_ss` 1.08 V 125 C against the Verilog model in Icarus (the flops: the divider has its own benches, see Layout) |
| `make divider-check` | the dual-modulus divider `evf_tspcdiv45_1` extracted, at tt and ss, against its Verilog model in Icarus (`charz-divider check`): 197 input periods at 1 GHz with MC changed 15 times, in every state of each cycle; one copy of the model per value of its registers (the cell has no reset) must give every sample after the warm-up, every output period must be 4 input periods with MC = 0 and 5 with MC = 1 (Q high 2) but the one in progress at a change, and Q must swing beyond 10 %/90 %; `build/reports/divider-check.tsv` |
| `make divider-damage` | copies of the divider's layout with MC cut off its gates and with MC's port moved onto an inner net (`flow/klayout/damage.py cutpin`, `movepin`), each extracted and run through `divider-check` at tt: both must fail it |
| `make divider-figures` | the divider's highest input frequency per modulus at tt and ss beside the same divider from kit cells (three `sg13g2_dfrbpq_1`, `sg13g2_nor2_1`, `sg13g2_and2_1`, each extracted from the kit GDS), the energy per input cycle of both in each modulus at the block input rate (`bench.divider.block_input_period_ps`, 2 GHz) and at that highest input frequency, the output duty cycle at the block input rate, the cell's minimum CK pulse widths high and low (CK on the pin, the other phase long, both moduli must count) and its lowest input frequency that keeps state at ss 125 C (`charz-divider measure`): `build/reports/divider.tsv`, which `make table` writes into the comparison and the datasheet and copies to `views/lib/divider.tsv` (committed: the pulse widths, in seconds, for the Liberty), and `make test` measures again (stage `regen-divider`, compared through `table-regen`, with `views/lib/divider.tsv` too) |
| `make divider-constraints` | the divider's MC setup/hold tables, 3 x 3 over MC x CK pin transition at tt and ss, against the rising CK edge whose sample of MC decides the count (Q falls there; the next output period is 4 or 5 input periods as it took 0 or 1), ideal ramps on the pins, pass = the count the captured value gives with the Q rise it times within the flops' 10 % push-out (`charz-divider constraints`): `build/reports/divider-constraint.tsv`, rows of the constraint TSV with pin MC; `make constraints` runs it and appends them to `views/lib/constraint.tsv`. Not repeated by `make test` |
| `make divider-rate-check` | the gate `divider-rate`: the divider's highest input frequency at ss (the lower modulus figure, from `make test`'s regenerated figures) must be at least `limit.divider_rate_margin` (1.2) x the block input rate (`flow/divider_rate.py`, exact comparison); its cases (`tests/cases/divider_rate/`: the figure at the limit and one last digit below it, in either modulus, a figure missing or not measured, a garbled or missing file) must give their stated verdicts |
| `make divider-indep-check` | the divider's figures again by a bench that shares no deck, measurement or parser with `crates/charz` (`sim/divider/bench.py`, constants in `[bench.divider_indep]`): ideal ramps straight on CK and MC, a capacitor on Q, its own reading of the waveforms (Q as a Schmitt trigger at 10 %/90 %, a runt through 50 % fails) and of the Liberty. `divider-indep-fmax`: the highest input frequency per modulus at tt and ss, bisected to 1 % on a continuous scale from 1 and 8 GHz, against the figures of `regen-divider`: the farthest the two boundaries can be apart within their intervals (the figure's 5.6 % grid step included, never added to the tolerance) at most `limit.char_tolerance` of the figure. `divider-indep-ckq`: CK -> Q rise and fall in both moduli at a point between the Liberty grid points and at its four corners, against each corner's committed Liberty (own bilinear interpolation) within `limit.arc_tolerance`; a copy with the cell's delay tables halved (`tests/cases/divider_indep/halved.patch`) must fail it. `divider-indep-setuphold`: MC changed the specification's margin on the safe side of the Liberty's setup and hold (smallest transitions, tt) must be taken, the margin on the other side must not. `divider-indep-cases`: the comparisons' own cases (`tests/cases/divider_indep/`) and the bench's unit tests |
| `make rules-check` | E-TSPC composition-rule checker (`evalflop rules`) on every CDL and extracted netlist |
| `make schematic-check` | schematic-level ngspice benches of every flop (sizing, dominance; not the divider) |
| `make template-check` | re-measures the kit row template (`flow/klayout/measure_row.py`; `--kit-gds`, `--kit-lef`, `--kit-tech-lef` name other copies of the kit files) and compares it with `tech/sg13g2_row.toml` byte for byte (`flow/template_compare.py`); its cases (`tests/cases/template/cases.tsv`): the kit GDS, LEF or tech LEF missing, cut or garbled stops the measurement with an error naming the file and no TOML written, intact copies measure as the kit; the committed template missing, cut, garbled or its height 5 nm off fails the comparison, an intact copy passes |
| `make dominance-check` | every N-MOS-like / ratioed block (from the rule checker) forced to its Table 1 condition on the extracted netlist at ss/sf/fs; `build/reports/dominance.tsv`, `reports/dominance.md` |
| `make table` | characterisation on extracted netlists (energy/bit PRBS7, clock-to-Q, toggle rate, retention; setup/hold tables by `make constraints`; the divider's figures by `make divider-figures`) at tt and ss: `reports/comparison.md`, `reports/datasheet.md`, Liberty `views/lib/*.lib` |
| `make sweep` | sizing sweep of the six topologies for the equal clock-to-Q comparison (`reports/sweep.md`) |
| `make char-check`, `liberty-check`, `liberty-arc-check` | one clock-to-Q arc per cell re-simulated against the table and the Liberty (10 %); OpenSTA reads both Liberty files |
| `make sta-tran-check` | every setup/hold `rise_constraint`/`fall_constraint` table of both Liberty files checked by OpenSTA against ngspice on the extracted netlist (`flow/liberty/sta_tran.py`, written without `crates/charz`): at the four corners of each table (smallest and largest data and clock transition, ideal ramps on the pins), the data edge placed 5 ps inside and 5 and 15 ps outside the table's entry, in every state of the other data inputs; OpenSTA's met/violated at those transitions must match the transient's pass/fail everywhere (`reports/sta-tran.md`); then five damaged copies of the tables must be caught; `make sta-tran-unit`: the unit tests of its table reader, placement, step caps and damages (`flow/liberty/sta_tran_test.py`) |
| `make designs` | `allcells`, `prbs7`, `ser8`, `des8`, `rtlpipe`, `prbs15`, `prbs31`, `ser8div` (every block whose constraints the specification states) through OpenROAD-flow-scripts with kit buffers (NUM_CORES=2 and OR_SEED=42 stated in `mk/designs.mk`) (`FLOP=sg13g2_dfrbpq_1` for the kit-flop build); `make designs-check` runs kit DRC/LVS, STA (typ, slow; every block), gate-level benches and the extracted prbs7 transient (`design-tran-prbs7`, bit by bit against the gate-level sequence); `make designs-report` builds the kit-flop row too and writes `reports/demonstrators.md`; `design-rules-<block>` (rule checker on each block's transistor netlist) is in `designs-check` |
| `make footprint-check` | drive swapping under ORFS's `MATCH_CELL_FOOTPRINT = 1` (platform ihp-sg13g2): OpenROAD reads the kit LEF and Liberty and ours at each characterised corner; `report_equiv_cells -match_cell_footprint` of every cell of ours must list its family's drives (the name without the drive, read from the Liberty) and no cell of another family (E-TSPC and TSPC flops are equivalent in function and pins: only the footprint keeps them apart), every cell must carry its family as `cell_footprint` and every report line must parse; the resizer (ORFS's `repair_design_helper`, `repair_timing_helper -setup`) must make `evf_tspc_1` driving six kit inverters (`flow/footprint/upsize_block.v`) `evf_tspc_2` where only a faster drive meets the required time; then its own cases on copies (`tests/cases/footprint/*.patch`, see Damaged copies); `build/footprint/committed/report.txt` |
| `make designs-map` | `rtlpipe` is plain RTL (a pipeline of 64 rising-edge and 16 falling-edge registers with synchronous reset and enable, no cell instantiated) whose `config.mk` takes the library from `views/evalflop.mk` alone; `flow/orfs/flop_map.py` finds every register bit of the RTL (listed by Yosys from the RTL alone) in the synthesised and the routed netlist: rising-edge bits on `flow.block_flop` (routed: its `cell_footprint` family), falling-edge bits on the choice `views/lib/dont_use.tsv` leaves to synthesis (the winner behind one clock inverter while a row keeps `evf_etspcf_1` off), no other storage cell, none with a reset or enable pin; `design-map-planted` synthesises it through a copy of `views/evalflop.mk` without `DONT_USE_CELLS` (`tests/cases/flopmap/no-dont-use.patch`), which the check must fail; `design-map-cases` runs the check's own cases (`tests/cases/flopmap/`); `design-sim-rtlpipe` (in `designs-check`) runs the routed netlist beside its RTL in Icarus (`verilog/tb/tb_rtlpipe.v`, fixed-seed random reset, enable and data, outputs compared after every clock edge) |
| `make prbs-proof`, `prbs-damage` | `prbs15` (x^15 + x^14 + 1) and `prbs31` (x^31 + x^28 + 1), built as `prbs7` (seed of ones loaded through kit muxes): their gate-level bench (`design-sim-<block>`, in `designs-check`; `verilog/tb/tb_prbsn.v`) compares the routed netlist with a reference `flow/designs/prbs.py` writes from the specification's polynomial by its recurrence (prbs15: the whole period, and the first 15 bits must recur first after exactly 32767 bits; prbs31: the first 100 000 bits); `prbs-proof` proves each polynomial primitive (the order of x modulo it is 2^n - 1: prbs31's period is proven, not simulated) and must refuse it with its tap moved one place down; `prbs-damage` runs the bench on the RTL as written (must pass) and on copies with the tap moved or a seed of zeros (`tests/cases/prbs/*.patch`; must fail) |
| `make design-sim-ser8div`, `ser8div-damage`, `design-tran-ser8div` | `ser8div` is `ser8` (its RTL read through an include, instanced as `u_ser`) clocked from the divide-by-4/5 cell `evf_tspcdiv45_1` (instanced by hand as `u_div`): `clk` is the input clock at `bench.divider.block_input_period_ps` (500 ps), the divider's Q the bit clock (2.0 ns with `mc` = 0, 2.5 ns with `mc` = 1). Its SDCs (`block.ser8div`) state the bit clock as a generated clock at `u_div/Q` (`-edges {1 5 9}` with `mc` = 0, `{1 5 11}` with `mc` = 1) and ser8's c2/c4/c8/wclk on it; one routed build constrained with `mc` = 0, the faster bit clock, and the signoff STA in both moduli at tt and ss (`mc` a timed input of the divider in both, its setup and hold against `clk`), each analysis passing on its own. `design-sim-ser8div` (in `designs-check`): the routed block and the routed `des8` in one Icarus bench (`verilog/tb/tb_ser8div.v`, the divider's Verilog model with its phase set through the hierarchy) once per modulus: every bit period 4 or 5 input periods, high 2, and 160 random words bit-exact through ser8div -> des8; `ser8div-damage` runs it on the RTL (must pass) and on copies with the divider's MC tied low and the word rotated by one bit (`tests/cases/ser8div/*.patch`, must fail, each on what it breaks); `design-tran-ser8div` (in `designs-check`): the routed block extracted by Magic, then one ngspice transient at tt of the divider's own extraction (`build/pex`) on the block's first clock stage (its Q on the extracted bit-clock net with the cells on it, its CK on the extracted clk net; `flow/designs/ser8div_tran.py`), `mc` 0 then 1, every output period counted in input periods; `ser8div-tran-unit` tests that count on waveforms just inside and past each limit |
| `make cargo-test` | the crates' unit and property tests (GDS read-back with gds21, netlist reader, rule-checker cases) |
| `make open-check`, `gate-check`, `sta-gate-check` | the open list against the reports and the scope; the gate's own cases (see The gate) |
| `make spec-check` | no value of `spec/evalflop.toml` typed again in the flows (`flow/spec_check.py`) |
| `make release VERSION=x.y.z` | tags the release; refused while `reports/open.tsv` holds a row |

The cell table (width in sites, area, transistor count, DRC errors, LVS result) is written by
`make cells-table` (part of `make test`) to `build/reports/cells.tsv`:

```
make cells-table && column -t -s $'\t' build/reports/cells.tsv
```

## Layout

- `tech/sg13g2_row.toml` holds the row template measured from the kit's cells by
  `flow/klayout/measure_row.py` (height 3.78 um, site 0.48 um, rails, NWell/pSD edges, tap policy, pin
  tracks). Rule values come from the kit's `sg13g2_tech_default.json`, layer numbers from its `.lyp`.
- `crates/cells` generates each layout from the CDL: devices are split into channel-connected stages,
  laid as diffusion chains of an NMOS row (on the VSS side) and a PMOS row (VDD side) on a column grid
  equal to the kit's vertical routing tracks (0.48 um), gates contacted between the rows, nets joined
  by Metal1 stripes in their columns and horizontal Metal2 tracks (declared as LEF OBS). Substrate and
  well taps lie under both rails in every cell, as in the kit. Signal pins are Metal1 stripes centred on
  a routing track.
- The cells: the D flip-flops (plain `D CK Q`, merged-logic `A B CK Q` and `D0 D1 S CK Q`), the inverter
  `evf_inv_1` and the TSPC dual-modulus divide-by-4/5 `evf_tspcdiv45_1` (pins `CK MC Q`, 72 sites: three TSPC
  flops with the gating in their masters; `MC` = 0 divides `CK` by 4, `MC` = 1 by 5, `MC` sampled on the rising
  `CK` edge). Every cell goes through the cell checks (layout, kit DRC alone, in its 4 x 2 array and in the mixed
  row, kit LVS, XOR, GDS determinism, rule checker, extraction, dominance, LEF). The divider (`DIV_CELLS` of the
  top Makefile: the cells whose CDL ports are `CK MC Q VDD VSS`) is clocked but no D flip-flop: the flop benches
  (schematic, post-layout, characterisation, retention, STA against transient, footprints) leave it out; the
  Liberty runs take it with a bench of its own (`crates/charz/src/divlib.rs`: CK -> Q in both moduli, pin caps,
  clock power, leakage), and its own benches (post-layout function at each characterised corner and its damaged
  copies, highest input frequency beside the same divider from kit cells, energy, duty cycle, CK pulse widths,
  MC setup/hold tables, lowest input frequency that keeps state) are in `mk/divider.mk`.

## Damaged copies

`make test` makes each from a good cell and expects the real check to catch it: Metal1, GatPoly and
Activ space and width and the Activ enclosure of a Cont one grid step (5 nm) under the kit rule, each
beside a twin exactly at the rule that must pass (DRC, in the batch run of every cell), the only contact of a gate removed (LVS), D and CK texts swapped on `evf_tspc_1` (LVS; and the
CDL with D/CK swapped is rejected by the rule checker), a Via1 removed and the TSPC master's precharged
node `y` cut (LVS and post-layout simulation), S and D0 swapped on `evf_tspcmux_1` (LVS and simulation),
a LEF pin moved one grid step (5 nm) each way and one shrunk by a grid step (LEF check, beside the same
transforms by 0 nm, which pass), the divider `evf_tspcdiv45_1` with MC cut off its gates and with MC's port
on an inner net (the divider's function check after extraction), a Liberty delay halved (arc re-simulation), the ratioed slave
pull-down of `evf_tspcr_1` narrowed (dominance check at the skewed corner), and three Liberty copies
caught by the STA-against-transient check: a hold rise/fall pair swapped, a mux setup replaced by its
minimum over the other inputs' states, a hold constraint's sign flipped. The footprint check takes copies
of the Liberty files: `evf_tspc_2`'s footprint renamed (caught as `evf_tspc_1` listing no `evf_tspc_2`, and the
resizer leaving the block's `evf_tspc_1`), `evf_etspc_1` given the footprint of `evf_tspc` (caught as a
cross-family equivalence), `evf_tspc_1`'s footprint removed, a syntax error, the file removed, and a report
line of a form its reader does not know; beside them the committed files pass through the same copy and run.
The PRBS bench takes copies of the prbs15 and prbs31 RTL with the feedback tap moved one place down
(x^14 to x^13, x^28 to x^27) and with a seed of zeros (stuck at 0), and the primitivity proof the moved
polynomials. The ser8div bench takes copies of its RTL with the divider's MC tied low (caught by the bit-clock
count of the run with `mc` = 1) and with the word rotated by one bit into ser8 (caught by the words out of des8).
Beside the cells, a copy of `views/evalflop.mk` without its `DONT_USE_CELLS` line (`tests/cases/flopmap/no-dont-use.patch`) through which
`rtlpipe` is synthesised: the flop mapping check must fail and name a register bit mapped to another cell.

## Setup and hold in the Liberty

Setup and hold are tables over the data pin's and the clock pin's transition (`make constraints`,
`crates/charz/src/constraint.rs`, committed as `views/lib/constraint.tsv`, which also holds the divider's MC
tables from `make divider-constraints`, pin MC): 3 x 3 points from 0.0186 ns
to the pins' `max_transition` (the delay tables' input slews), D and CK driven by ideal ramps on the pins,
each entry found by a search on a 10 % clock-to-Q push-out. The reports' setup/hold (comparison,
datasheet, the kit flops and the flop + kit gate benches alike) are the entries at the smallest
transitions. A cell that does not capture at some transition gets shorter tables and a lower
`max_transition` on that pin, never an invented entry; the datasheet says so (`evf_etspcf_*`: no
setup rise or hold fall passes with a 0.6408 ns clock at tt, so their CK pins stop at 0.174 ns).
Constraints are named as Liberty and OpenSTA read them, by the edge of the data pin at the check: a hold
`rise_constraint` limits a data **rise after** the clock edge. Each entry is the worst over every state of
the other data inputs that passes the pin to Q (the datasheet names the worst state). `make test` does not
repeat the table searches (about 19000 CPU seconds in 14000 ngspice runs); it checks every table at its four
corner transitions against an independent transient (`make sta-tran-check`). A withdrawn
cell that does not work at some corner (`evf_tspcs_*`: not functional at ss, no setup that passes) is
left out of both files, whose headers say so, rather than given figures STA would trust: the corner
files must hold the same cells, since OpenSTA (and ORFS) link every cell at each corner. A cell offered
for use that does not work or has an unresolved constraint at any corner stops the Liberty writer. The test output lists
each by name.

## Extraction

See `flow/magic/README.md` for the extraction flow and the `pre_layout=0` decision.
