# Liberty setup/hold tables: OpenSTA against transient simulation (`make sta-tran-check`)

The check asks whether the setup/hold constraint tables in `views/lib/evalflop_{typ_1p20V_25C,slow_1p08V_125C}.lib`
are right, at the corners of each table. OpenSTA's verdict on a placed data edge is compared with the transient's
verdict on the same edge. It does not use `crates/charz`. `flow/liberty/sta_tran.py` (Python 3, stdlib only)
parses the Liberty under check and writes its own ngspice decks from the bench that the Liberty header states;
`flow/liberty/sta_tran_spice.py` runs each deck in ngspice's shared library (`libngspice.so.0`, the same ngspice
45 as the program; `.ci/run` names it when it cannot be loaded), with a time-dependent maximum step and with
the sides of each case branching off one transient (see "How a corner runs" below). `flow/liberty/sta_tran.tcl`
reads OpenSTA's slack.

## How to run

    make -o build/pex.stamp sta-tran-check JOBS=3      # both corners, every flop (LIB_FLOPS), then 5 damaged copies
    make sta-tran-unit                                 # unit tests of the table reader, placement, step caps, damages
    flow/liberty/sta_tran.py --lib views/lib/evalflop_typ_1p20V_25C.lib --corner tt --pex build/pex \
        --out build/liberty/statran/tt --jobs 3 [CELL...]
    flow/liberty/damage_lib.py --lib IN --out build/.../x.lib [--catch FILE] \
        swap-hold|setup-min|flip-hold|swap-slew|table-min --cell C [--pin P --check K --edge E --at D,CK ...]
    flow/liberty/sta_tran_step.py --lib ... --corner tt --out build/... --schedules u1,u3,w,w:slow=0 CELL...   # time-step study

Outputs are written to `build/liberty/statran/<corner>/`:
- `summary.tsv`: one line per cell and corner, with pass/fail and the disagreeing groups, each named
  `PIN CHECK EDGE d=<data transition> ck=<clock transition> SIDE` (transitions in ps).
- `cases.tsv`: one line per case and state: the table corner, L, the placed offset, the measured pin
  transitions, clock-to-Q against the reference, OpenSTA's slack and verdict.
- `<cell>/r*_*/`: the decks (`deck.cir`, `waves.tsv` the data waveforms of each branch, `steps.tsv` the step
  caps, `deck.cir.log` and `deck.b<k>.cir.log` the results of each branch, `points.tsv` the accepted time points
  of each branch after its fork; `reused.txt` where a damaged copy's run read the results of the same inputs
  from the corner's run).
- `<cell>/sta_*`: the OpenSTA inputs and log.

The `-o build/pex.stamp` only matters when `build/pex` exists without its stamp. Results are recorded as:
- `sta-tran <cell>-<corner>`, one per flop cell and corner;
- `damage sta-tran-damaged-{swap,setup,flip,swap-slew,table-min}-caught`;
- `sta-tran-unit tests`.

## Definition

**Constraint tables.** For each flop cell (a cell with an `ff` group), the script takes from the Liberty:
- `clocked_on` (`CK` or `!CK`) and `next_state` (operators `! & | ^ ( )`);
- the data pins (`nextstate_type : "data"`) and every pin's `max_transition` (or the library's default);
- each data pin's `setup_*`/`hold_*` `rise_constraint`/`fall_constraint` table: its `lu_table_template`
  (whose `variable_1`/`variable_2` must be `constrained_pin_transition` and `related_pin_transition`, in either
  order), the template's `index_1`/`index_2` or the group's own, and `values`, read as rows over the data pin's
  transition and columns over the clock pin's. The template's name is read from the file, never assumed.

A scalar constraint is an error naming the file and line (the library states tables), and so are a template over
other variables, a `values` whose shape is not its indices', an index that does not increase, and a table whose
largest data (clock) transition is not the data (clock) pin's `max_transition`: OpenSTA would read such a table
beyond its last index, where no entry was measured. A cell that does not capture at some transition has
shorter tables and a lower `max_transition` (evf_etspcf_1/_2: two clock transitions); their corners are those of
the shorter table. The convention is OpenSTA's: a constraint is named by the data pin's edge at the check (hold
`rise_constraint`: D **rises** `h` after the active edge while the flop captures 0).

**Cases: the four corners of each table.** For every cell, data pin, check and edge, the table's entries at
(smallest, largest data transition) x (smallest, largest clock transition) are each L of three cases: L + 5 ps
(met side), L + 15 ps (far side, met too) and L - 5 ps (violated side), in every state of the other data pins.
A table with one point along a variable has two corners (one when it has one point along both).

**Corner.** `--corner tt|ss` must match the Liberty's `nom_voltage`/`nom_temperature` (1.2 V/25 C, 1.08 V/125 C).
If it does not, the script stops with an error that names the file and line.

**States.** For each data pin, the states are every assignment of the other data pins for which `next_state`
depends on that pin, and the script notes whether Q is the pin or its complement:

| cell type | states |
|---|---|
| XOR | A with B = 0 and B = 1 |
| NAND | A with B = 1 |
| mux | D0 with S = 0, D1 in {0, 1}; D1 with S = 1, D0 in {0, 1}; S with D0 != D1 |

**Bench** (the Liberty header's; this check's own keys, `[bench.statran]` of `spec/evalflop.toml`):
- D and CK are ideal linear ramps directly on the pins, their 20-80 % time the corner's transition (the
  0-100 % ramp lasts transition / 0.6). Q (and QN) is loaded by a kit `sg13g2_inv_1` plus 2 fF. The other
  data pins are tied to the rails.
- The extracted netlist runs with `pre_layout=0` on every MOSFET.
- The clock period is 4 ns with 50 % duty. The circuit starts from its DC point with the clock inactive, the
  first active edge e1 is at 0.7 ns (50 % point), the measured edge e2 = e1 + 4 ns.

| case | D waveform (50 % points) |
|---|---|
| setup, D edge rise (fall) | D is 0 (1) from the start and changes `a` before e2 |
| hold, D edge rise (fall) | D starts at 1 (0), goes to 0 (1) 3 ns before e2 (1 ns after e1) and returns `h` after e2 |
| reference (per pin, state, clock transition and captured value) | D changes 3 ns before e2 and is held |

A copy **passes** when all of the following hold:
- Q before e2 still holds the e1 value, and Q 0.9 ns after e2 is the new value (beyond 10 %/90 % VDD);
- clock-to-Q at e2 (CK pin 50 % to Q 50 %) is at most 1.10 x the reference's.

The reference's D change, 3 ns before e2, is settled long before e2, so one reference per (pin, state, clock
transition, captured value) serves the cases of both data transitions; it changes D at the table's smallest
data transition.

**Placement.** The pins are ideal sources, so each case sits where it is placed: D's 50 % point at
e2 -/+ (L + 5, L + 15, L - 5). The measured offset (D pin 50 % minus CK pin 50 %) must still land in its window
(2..8 ps on its side of L, the far side 12..18 ps above it), else the case is not placed and disagrees; so must
the D ramp start inside the bench (after e1 + T/4 + 20 ps, after the hold copy's early ramp + 20 ps, before
e2 + 0.5 ns). On the committed tables every offset lands on its target and every measured pin transition on
the table's index (to the 0.01 ps of `cases.tsv`). There are no reruns.

**OpenSTA.** For each placed case:
- A one-flop netlist is used (instance `u`, every pin a top port), with `create_clock -period 4000` in ps.
- `set_input_transition` gives the data pin the corner's data transition, `set_clock_transition` (rise and
  fall) the clock the corner's clock transition: the check reads the table at its corner, that very entry
  (on the committed tables the slack is the placed offset minus L to 0.001 ps, OpenSTA's float).
- One `set_input_delay -rise|-fall -max|-min` (plus `-clock_fall` for `!CK`) places D at the measured offset.
  Setup is launched one period before the capturing edge; hold is launched by the same edge.
- The script reads `get_property u/<pin> slack_{max,min}_{rise,fall}` in ps with 6 digits, which is OpenSTA's
  float unrounded, and then removes the delay.

**Agreement.** A (pin, check, edge, table corner, side) agrees in one of two ways:
- met side (and far side): STA says met and every state passes;
- violated side: STA says violated and at least one state fails (an entry is the worst over the states).

The exit code is 0 only when every case agrees. `summary.tsv` is removed at the start and written last
(temporary name, then renamed). Bad input stops the script before anything is written, with an error that names
the problem.

### `-rise` constrains only the rise (one-off experiment, OpenSTA 3.1.0, `evf_tspc_1` typ)

`set_input_delay -clock ck -max -rise 1.9 [get_ports D]` gives these slacks on `u/D`:

| slack | value |
|---|---|
| `slack_max_rise` | 0.060400 |
| `slack_max_fall` | INF |
| `slack_min`, `slack_min_rise`, `slack_min_fall` | INF |

After `unset_input_delay`, `set_input_delay -clock ck -min -rise 0.05` gives:

| slack | value |
|---|---|
| `slack_min_rise` | 0.094300 (= 0.05 + 0.0443) |
| `slack_min_fall` | INF |
| `slack_max*` | INF |

So a delay given with one edge and one of -max/-min times that edge and that check only. `sta_tran.tcl` checks
the same thing for every case: the other edge and the other check must read INF, and the check itself must not.
It also checks that the delay is gone after `unset_input_delay`.

A pitfall: `set_cmd_units -time ps` before `read_liberty` makes OpenSTA read the library's 1 ns values as ps.
The Tcl therefore sets the units after reading the library.

## Result on the committed Liberty tables

Both files as committed (the characteriser's constraint tables, `4eac0e7` and `fe2372d` on main), all 28 flops
they hold, tt and ss: **every case agrees**. Per corner: 3936 cases in 2496 (pin, check, edge, table corner,
side) groups (48 per plain flop, 96 per XOR/NAND, 144 per mux), every one placed on its target; 903 (tt) and
898 (ss) case copies fail in the transient, all on violated sides; no copy's clock-to-Q lies closer to
1.10 x its reference than 0.005 % (tt) and 0.02 % (ss). `evf_tspcs_1/_2` are in neither file (withdrawn,
not functional at ss); the gate passes their items only because each file names them as left out and
`views/lib/dont_use.tsv` withdraws them (`flow/dont_use.sh`).

Damaged copies (tt, `mk/statran.mk`), each caught on the item `damage_lib.py --catch` names:

| copy | damage | which entries, and why it must be caught | caught as |
|---|---|---|---|
| swap | evf_tspc_1 D hold rise and fall tables exchanged | every entry: a writer's edge naming is table-wide; at the smallest transitions rise 33.0 ps, fall -44.9 ps | `D hold ...` disagreements |
| setup | evf_tspcmux_1 D0 setup fall (18.6, 18.6) 167.3 -> 124.0 ps, the minimum over D1 = 0/1 (`views/lib/constraint.tsv`) | one entry: the worst over the states is per entry; the states differ by 43 ps there | `D0 setup fall d=18.6 ck=18.6 met` (the D1 = 1 state fails) |
| flip | evf_c2mos_1 D hold rise, every entry's sign | every entry: a sign convention is table-wide; -44.3 ps at the smallest transitions, 49.3 at (18.6, 640.8) | `D hold rise ...` |
| swap-slew | evf_tspc_1 D setup fall (18.6, 18.6) 76.4 <-> (640.8, 640.8) 283.4 ps | two entries that differ by 207 ps, far more than the 5 ps margin | either corner |
| table-min | evf_tspc_1 D setup rise, every entry -16.0 ps (its smallest, at (18.6, 640.8)) | the whole table: one transition's figure written over it; 129.5 ps at (640.8, 18.6) | `D setup rise ...` |

Each runs on its cell at tt only, and reads the corner run's decks whose inputs are byte for byte its own
(`--reuse`): the decks of the damaged entries run (swap 4, setup 1, flip 4, swap-slew 2, table-min 3 runs).

## Made-up tables (before the characteriser's files)

Before main had the tables, the check ran on copies of the scalar files with every constraint written as a
3 x 3 table over the same transitions (the template the characteriser writes), entry = scalar + 0.3 x (data transition -
18.6 ps), and on a `constraint.tsv` made from `char.tsv`'s per-state scalars the same way. As intended the large
transitions disagree (tt, groups disagreeing of 624 per table corner; ss in brackets):

| table corner (data, clock ps) | met | far | violated | all |
|---|---|---|---|---|
| 18.6, 18.6 | 26 (53) | 2 (13) | 74 (93) | 102 (159) |
| 18.6, 640.8 | 142 (140) | 142 (140) | 66 (68) | 350 (348) |
| 640.8, 18.6 | 6 (39) | 3 (29) | 197 (162) | 206 (230) |
| 640.8, 640.8 | 55 (55) | 51 (53) | 146 (149) | 252 (257) |

The smallest corner did not agree as the scalars did on the bench they were measured on: the scalar bench drove
the pins through kit inverters (pin transitions 10-45 ps, with the inverter's slow start and tail), this one by
ideal linear ramps. The same five cells run with the scalar bench's period, first edge and early change
(2 ns, 0.4 ns, 1.2 ns) give the same 16 disagreements at (18.6, 18.6) as with this bench's timing, so it is the
edge's shape: evf_tspc_1 D hold rise passes at 34.4 ps here and fails at 30 ps, while the scalar (and the scalar
check) had 39.4 ps; the committed table has 33.0 ps. The five damaged copies were caught on the made-up files too.

## How a corner runs: instances, branches, decks

**Branches.** The three sides of a case (pin, state, check, edge, table corner) differ only in the time of the
D edge under test, 10 ps apart: up to the earliest of them their transients are one. They are one DUT instance
whose data pin is an EXTERNAL ngspice source: `sta_tran_spice.py` gives it the waveform of the branch the process
runs (GetVSRCData), runs the trunk (the side whose edge comes last) and, at each other branch's fork time (where
its waveforms first leave the trunk's, before the earliest D ramp of that side in the deck), forks the process
(`os.fork` in the step callback): the child takes that side's waveforms and runs on to the end with its own
logs. A step ends on every corner of every branch's waveforms, which a PWL source that drives nothing carries as
breakpoints, so that ngspice starts the next step at first order as on a PWL source of its own (without them
a 3 ps step moved evf_c2mos_1 tt clock-to-Q near the limit 0.36 ps from a 1 ps step, with them 0.12 as with PWL
sources); times are on a 0.1 fs grid so that no two breakpoints are a rounding apart. The far side now costs
only its own end of the transient.

Checks of the branching, tt, evf_tspc_1 and evf_c2mos_1 at a 1 ps step: the branched runs against runs with
every case a PWL copy of its own, clock-to-Q within 0.03 ps; the whole tt corner (made-up tables) branched and
unbranched (decks of 24 copies, a schedule with longer windows): every one of the 3936 verdicts identical.

**Decks.** A deck holds up to 4 instances of one cell with one clock and one data transition and one check
(setup cases apart from hold cases: a deck branches at its earliest D edge, before e2 for setup, about e2 for
hold). 4 instances cost least of 2, 3, 4, 6, 8 and 12 (evf_tspcmux_1, evf_c2mosxor_2, evf_tspc_1 at tt: 101 to
118 CPU s, the spread of the machine's load): more instances share the reading of the kit models, fewer branch
later and share fewer fine windows. Splitting setup from hold cut the made-up tt corner from 862 to 726 CPU s
(decks of 8; one run each on a loaded machine).
The references run first (round r0, 92 decks per corner), their clock-to-Q bounding the cases' fine window after
e2; then the cases (368 decks, each a trunk and two forks). Per corner: 4264 copies (3936 cases, 328
references) in 1640 instances, 460 ngspice runs.

## Time step (`sta_tran_spice.py`, `sta_tran_step.py`)

**What the check needs from the step.** The offsets are exact (ideal sources); the transient's pass/fail
(clock-to-Q against 1.10 x the reference) must not move, where a copy is near the limit, by more than a uniform
3 ps step already moves it against 1 ps.

**Schedule** (`[bench.statran]`, `Steps` in `sta_tran.py`; the ngspice library's step callback caps each step):
- at most 3 ps (`max_step_ps`) from 5 ps before each source ramp after e1 (the clock's inactive edge, e2, every
  D edge under test) to 200 ps after the end of e2's ramp and of a D ramp (`fine_post_ps`), 100 ps after the
  inactive edge's (`inactive_post_ps`), and after e2 until the CK pin crossing + 1.10 x the reference clock-to-Q
  + 50 ps (`q_post_ps`; a reference to the end);
- within a ramp's window at least 0.5 % of its 0-100 % length (`slow_ramp_frac`: 5.3 ps in a 640.8 ps ramp,
  which moves the circuit slowly);
- at most 10 ps (`coarse_step_ps`) within 200 ps (`settle_ps`) after the end of every ramp and window, while the
  circuit settles, and 50 ps (`quiet_step_ps`) elsewhere; ngspice's own step before the first ramp (the DC
  point holds).

Not at e1, nor at the hold copies' and references' early D change: the state they set is driven for the half
period after them (Q) or written again before e2 (the master at the inactive edge), and a window there moves no
figure (study: dropping the early-change window left every difference from 1 ps as it was).

**Study** (made-up tables; every case and reference of the cell at 1 ps over the whole transient, at 3 ps, and
at the schedule; the largest difference from 1 ps in ps; "near": cases with clock-to-Q within 1.0-1.2 x the
reference, where the verdict is decided; verdicts: those that differ from 1 ps):

| cell (cases) | corner | 3 ps: near | 3 ps: reference | schedule: near | schedule: reference | verdicts (3 ps / schedule) | points 1 ps / 3 ps / schedule |
|---|---|---|---|---|---|---|---|
| evf_tspc_1 (48) | tt | 0.158 | 0.034 | 0.157 | 0.033 | 0 / 0 | 77036 / 26638 / 10525 |
| evf_c2mos_1 (48) | tt | 0.091 | 0.064 | 0.105 | 0.068 | 1 / 1 | 77764 / 26771 / 11017 |
| evf_etspcmux_1 (288) | tt | 0.132 | 0.064 | 0.134 | 0.065 | 1 / 1 | 232719 / 79948 / 32029 |
| evf_c2mosxor_2 (192) | tt | 0.188 | 0.073 | 0.190 | 0.077 | 0 / 0 | 157686 / 54252 / 23398 |
| evf_c2mosmux_2 (288) | tt | 0.092 | 0.074 | 0.102 | 0.079 | 0 / 0 | 237309 / 81518 / 34716 |
| evf_tspcnand_2 (96) | tt | 0.087 | 0.044 | 0.085 | 0.043 | 0 / 0 | 78983 / 27827 / 12160 |
| evf_tspc_1 (48) | ss | 0.158 | 0.028 | 0.158 | 0.033 | 0 / 0 | 77641 / 26808 / 10920 |
| evf_c2mos_1 (48) | ss | 0.117 | 0.076 | 0.118 | 0.079 | 0 / 0 | 78846 / 27035 / 11952 |
| evf_etspcmux_1 (288) | ss | 0.278 | 0.107 | 0.306 | 0.116 | 0 / 0 | 236593 / 81758 / 35097 |
| evf_c2mosmux_2 (288) | ss | 0.121 | 0.102 | 0.231 | 0.217 | 0 / 0 | 242243 / 83164 / 38643 |

Over these 10 cell-corners the schedule takes 41 % of the 3 ps points (230397 against 566064) with clock-to-Q
near the limit within 0.31 ps of 1 ps (3 ps: 0.28) and references within 0.22 ps (3 ps: 0.11). The two verdicts
that differ, in 3 ps and the schedule alike, are cases within 0.002 % and 0.004 % of the limit at 1 ps.
Clock-to-Q far from the limit moves more (up to 19 ps on an evf_etspcmux_1 ss copy pushed far past it, 3 ps
throughout likewise), where it cannot change a verdict.

What the parts cost and buy (the same study, largest near-limit difference from 1 ps over the cells named):
- a 1 % cap in slow ramps (10.7 ps at 640.8 ps) instead of 0.5 %: 12 % fewer points on evf_c2mos_1 ss, near
  0.42 ps (0.5 %: 0.12; 3 ps there too: 0.12 at 23 % more points);
- 50 ps after a D ramp instead of 200: 2 % fewer points, evf_c2mosxor_2 tt near 0.41 ps (200: 0.19);
- 100 ps after every ramp's end at 10 ps instead of 200: 4 % fewer points, evf_c2mosmux_2 tt near 0.68 ps
  (200: 0.10), evf_c2mosxor_2 0.76 (200: 0.41, with 50 ps after a D ramp);
- 100 ps instead of 200 after the inactive edge, 50 ps instead of 200 after the Q limit: 4 % fewer points each,
  the differences moved by at most 0.014 ps; a quiet step of 100 ps instead of 50: 3 % fewer points, no
  difference moved (not taken: little to gain);
- no fine window at the inactive edge: evf_tspc_1 tt near 0.42 ps (0.16), references 0.12 (0.04).

## CPU, runs and points: the scalar check before, the tables now

The check before (main at `21caf33`, the scalar files) and now (the committed tables), one after the other on
the same three cores of the same machine (taskset, `--jobs 3`); CPU is user + system of every process of the
run, points are ngspice's accepted time points (a branch's own, after its fork, counted once).

| corner | cases before | cases now | copies before | copies now | runs before | runs now | points before | points now | CPU s before | CPU s now |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 984 | 3936 | 1148 | 4264 | 326 | 460 | 343745 | 529110 | 546.0 | 942.4 |
| ss | 984 | 3936 | 1148 | 4264 | 352 | 460 | 370780 | 572122 | 719.5 | 883.8 |

The damaged copies: 14 runs, 16791 points, 13.4 CPU s now (`make sta-tran-check` on the same cores) against
36 runs, 37900 points, 62.6 CPU s in the 2-core gate run of `reports/ci-times.md`. In all, 4 times the cases on
a bench twice as long cost 1.44 times the CPU of before (+561 s at tt and ss, -49 s for the damaged copies).
The machine is shared: the same code's CPU moved by up to 25 % between runs (the tt corner now: 942 s here,
1153 s in the `make` run before it while the machine was loaded by other work, whose load average reached 18).

Where the cost went (whole tt corner on the made-up tables, one run each, the machine's load varying):
- every case a copy of its own, decks of 24 copies of one table corner, a schedule close to the final one
  (200 ps windows after every ramp, 1 % in slow ramps): 1665 CPU s, 240 runs, 147079 points;
- the sides of a case branching off one transient (the far side costs only its own end; expanding the kit's
  transistor wrapper, about 2.5 ms per transistor, once per instance instead of per case), decks of 8
  instances, shorter windows after D edges, the inactive edge and the Q limit: 862 s;
- setup and hold cases in decks of their own: 726 s;
- 4 instances per deck, 200 ps after D edges and 0.5 % in slow ramps again (the step study): 919 s, 460 runs,
  512582 points.

Of a deck's CPU, reading the kit models is about 9 %, expanding and parsing the netlist about 16 %, the
references' round 10 % of the corner.

## History: the scalar check (before the tables)

Until the tables, the check read scalar constraints and tested them on the bench the scalars were measured on:
D and CK through kit `sg13g2_inv_1` drivers from ideal 40 ps ramps, period 2 ns, the D change 1.2 ns before e2,
each case a copy of its own, re-timed from its own measurement until it landed in its window (the drivers'
delay), decks of 4 copies. Its time step (3 ps within 200 ps windows after each edge, 10 ps elsewhere, run in
ngspice's shared library) was studied against 1 ps on 6 cells at tt and ss: offsets within 0.054 ps, clock-to-Q
near the limit within 0.743 ps as at 3 ps throughout, 104233 points against 179127; on both committed scalar
files every one of the 1968 verdicts was that of 3 ps throughout. The table check's schedule grew from it.
What the scalar check found, and why it tests the far side:

### What the check found in the files before (commit 1158da8), and the fixes

- **Every hold pair swapped**, in every cell, both corners: the characteriser called "hold rise" a D that rose
  *before* the edge and fell after it; Liberty names the constraint by the data edge at the check. Example
  evf_tspc_1 tt (Liberty hold rise -44.3 ps, fall +39.4): a D rise 38.8 ps after CK captured the wrong value while
  STA said met. Fix: `crates/charz/src/setuphold.rs` `ARCS` named by the data edge at the check (a unit test pins
  the convention); swapping the pairs back made every hold agree except the withdrawn cells'.
- **Mux D0/D1 setup was the state with the other data input at 0 only**; with it at 1 the setup is 30-89 ps
  larger (evf_tspcmux_1 D0 setup fall tt 130.9 / 171.1 ps with D1 = 0 / 1, ss 214.7 / 278.8; evf_c2mosmux_1 also on
  setup rise, 273.7 against 267.1 ps). Fix: D0 and D1 measured in both states of the unselected input, the worst
  given, every state kept in `views/lib/char.tsv` (`sh_states`) and the worst named in the datasheet.
- **The characteriser's reference changed D exactly at the clock's inactive edge** (1.0 ns before e2), where
  clock-to-Q steps (evf_tspcmux_2 tt, D0 rise, D1 = 0):

  | D change before e2 | 100-950 ps | 999 ps | 1050 ps | >= 1100 ps |
  |---|---|---|---|---|
  | clock-to-Q | 127.3 ps | 129.25 ps | 132.2 ps | 132.86 ps |

  which made evf_tspcmux_2's D0/D1 setup rise 46.0/41.7 ps against 31.1/27.8 ps here (tt). Fix: the reference
  (and the hold copies' first change) at 1.2 ns before the edge, in the previous active phase, as a flop-to-flop
  path and the Liberty delay bench have it; now 31.2 ps.
- **Holds 2.5-4.7 ps pessimistic** where the failing end of the characteriser's final 4.7 ps bracket took the
  wrong value (no interpolation): evf_tspc_2 tt hold fall (Liberty -36.2, boundary between -38.4 and -39.4),
  evf_etspcf_1 tt hold rise, evf_tspcmux_2 tt D1 hold fall and three more; depending on where a copy landed in the
  2..8 ps window they disagreed. Fix: such brackets are halved twice more (1.2 ps).
- **evf_tspcs_1/_2 at ss**: the Liberty's setup rise 0.800 ns was the bisection's bracket end; the reference
  clock-to-Q is 715.5 ps and Q is not beyond 90 % VDD 0.9 ns after the edge at any offset (evf_tspcs_2: Q never
  reaches 1), so no value can agree. Fix: the search goes on to half the period (still no pass), and the writer
  leaves a withdrawn cell that does not work at some corner out of every corner file (leaving it out of the slow
  file alone broke every ORFS run: `STA-1112 Liberty cell ... evf_tspcs_1 for corner slow/min not found`); a cell
  offered for use that does not work or has an unresolved constraint stops the writer with an error.

### Non-monotonic push-out: the far side

evf_etspcmux_1 tt, D0/D1 setup rise, state D1 = 0 (S = 0), this check's bench, offsets around the Liberty's -16.3
ps (the figure after the fixes above, and the bisection's first crossing):

| setup (ps) | -18.7 | -16.7 | -14.7 .. -5.0 | -3.1 .. +7.1 | +9.5 | +14.5 | +25.0 |
|---|---|---|---|---|---|---|---|
| clock-to-Q / reference | 1.108 | 1.100 | 1.096-1.100 | 1.101-1.104 | 1.099 | 1.091 | 1.070 |
| verdict | fail | fail | pass | **fail** | pass | pass | pass |

The 10 % limit is crossed three times, so a figure at the first crossing lets STA sign off a D 0 ps before the
edge whose clock-to-Q is pushed out 10.4 %. A sweep of every constraint at tt (L - 6 .. L + 50 ps, every state)
found this in evf_etspcmux_1 D0 and D1 setup rise only. Two fixes:
- the check tests L + 15 ps as well (the far side): on the Liberty before the characteriser's fix it fails
  evf_etspcmux_1 tt `D0 setup rise far; D1 setup rise far` and nothing else of that cell or of evf_tspc_1;
- the characteriser sweeps the region above its result at 4.7 ps where a pass 4.7 ps or more above it is still
  within 1 % of the limit, and a failure there moves the figure above it (`crates/charz/src/setuphold.rs`,
  `PLATEAU_GAP`; unit test with this curve).
