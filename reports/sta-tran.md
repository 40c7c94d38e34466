# Liberty setup/hold: OpenSTA against transient simulation (`make sta-tran-check`)

The check asks whether the scalar setup/hold constraints in `views/lib/evalflop_{typ_1p20V_25C,slow_1p08V_125C}.lib`
are right. OpenSTA's verdict on a placed data edge is compared with the transient's verdict on the same edge.
It does not use `crates/charz`. `flow/liberty/sta_tran.py` (Python 3, stdlib only) parses the Liberty under check
and writes its own ngspice decks from the bench that the Liberty header states; `flow/liberty/sta_tran_spice.py`
runs each deck in ngspice's shared library (`libngspice.so.0`, the same ngspice 45 as the program) with a
time-dependent maximum step (see "Time step" below). `flow/liberty/sta_tran.tcl`
reads OpenSTA's slack.

## How to run

    make -o build/pex.stamp sta-tran-check JOBS=8      # both corners, every flop (LIB_FLOPS), then 3 damaged copies
    flow/liberty/sta_tran.py --lib views/lib/evalflop_typ_1p20V_25C.lib --corner tt --pex build/pex \
        --out build/liberty/statran/tt --jobs 8 [CELL...]
    flow/liberty/damage_lib.py --lib IN --out build/.../x.lib swap-hold|setup-min|flip-hold --cell C [--pin P --edge E ...]
    flow/liberty/sta_tran_step.py --lib ... --corner tt --out build/... --schedules u1,u3,w,w:coarse=20 CELL...   # time-step study

Outputs are written to `build/liberty/statran/<corner>/`:
- `summary.tsv`: one line per cell and corner, with pass/fail and the disagreeing (pin, check, edge, side).
- `cases.tsv`: one line per case and state.
- `<cell>/r*_*/`: the decks (`deck.cir`, `steps.tsv` with the fine windows, `deck.cir.log` with the results;
  `reused.txt` where a damaged copy's run read the results of the same inputs from the corner's run).
- `<cell>/placement.tsv`: every placement round.
- `<cell>/sta_*`: the OpenSTA inputs and log.

The `-o build/pex.stamp` only matters when `build/pex` exists without its stamp. Results are recorded as:
- `sta-tran <cell>-<corner>`, one per flop cell and corner;
- `damage sta-tran-damaged-{swap,setup,flip}-caught`.

The `damage` results are listed by name in `flow/results.sh`.

## Definition

**Constraints.** For each flop cell (a cell with an `ff` group), the script takes from the Liberty:
- `clocked_on` (`CK` or `!CK`) and `next_state` (operators `! & | ^ ( )`);
- the data pins (`nextstate_type : "data"`);
- each data pin's `setup_*`/`hold_*` `rise_constraint`/`fall_constraint`.

It follows the Liberty convention as OpenSTA reads it: the constraint is named by the data pin's edge. For example,
hold `rise_constraint` means D **rises** `h` after the active edge while the flop captures 0.

**Corner.** `--corner tt|ss` must match the Liberty's `nom_voltage`/`nom_temperature` (1.2 V/25 C, 1.08 V/125 C).
If it does not, the script stops with an error that names the file and line.

**States.** For each data pin, the states are every assignment of the other data pins for which `next_state`
depends on that pin, and the script notes whether Q is the pin or its complement:

| cell type | states |
|---|---|
| XOR | A with B = 0 and B = 1 |
| NAND | A with B = 1 |
| mux | D0 with S = 0, D1 in {0, 1}; D1 with S = 1, D0 in {0, 1}; S with D0 != D1 |

**Bench.** One copy per case and state:
- The data pin and CK are each driven by a kit `sg13g2_inv_1` from an ideal 40 ps ramp. Q is loaded by a kit
  `sg13g2_inv_1` plus 2 fF. The other data pins are tied to the rails.
- The extracted netlist runs with `pre_layout=0` on every MOSFET.
- The clock period is 2 ns with 50 % duty. The DC start has the clock inactive, e1 = 0.1 ns, and e2 = e1 + 2 ns.

| case | D waveform |
|---|---|
| setup, D edge rise (fall) | D is 0 (1) from the start and changes `a` before e2 |
| hold, D edge rise (fall) | D starts at 1 (0), goes to 0 (1) at e2 - 1.2 ns, and returns `h` after e2 |
| reference (per state and captured value) | D changes at e2 - 1.2 ns and is held |

A copy **passes** when all of the following hold:
- Q before e2 still holds the e1 value, and Q at e2 + 0.9 ns is the new value (beyond 10 %/90 % VDD);
- clock-to-Q at e2 (CK pin 50 % to Q 50 %) is at most 1.10 x the reference.

**Placement.** Every L is tested at L + 5 ps (met side), L + 15 ps (far side, met too) and L - 5 ps (violated
side) in every state (the far side catches a push-out that crosses the limit again above L, see below):
- Offsets are measured at the pins (D pin 50 % minus CK pin 50 %).
- The reference copies calibrate the drivers. The met copies run first; the violated copies start from their
  met sibling's first-run error.
- A copy that lands outside 2..8 ps on its side of L (far side: outside 12..18 ps above L) is re-timed from its
  own measurement and rerun, at most 3 times.
- A case that cannot be placed is a failure, and the note says why.

**OpenSTA.** For each placed copy:
- A one-flop netlist is used (instance `u`, every pin a top port), with `create_clock -period 2000` in ps.
- One `set_input_delay -rise|-fall -max|-min` (plus `-clock_fall` for `!CK`) places D at the measured offset.
  Setup is launched one period before the capturing edge; hold is launched by the same edge.
- The measured pin slews are set.
- The script reads `get_property u/<pin> slack_{max,min}_{rise,fall}` in ps with 6 digits, which is OpenSTA's
  float unrounded, and then removes the delay.

**Agreement.** A case agrees in one of two ways:
- met side: STA says met and every state passes;
- violated side: STA says violated and at least one state fails.

The exit code is 0 only when every case agrees. `summary.tsv` is removed at the start and written last
(temporary name, then renamed). Bad input stops the script before anything is written, with an error that names
the problem. The tested inputs are a missing Liberty, an unknown or non-flop cell, a missing netlist, an unknown
corner, a corner that does not match the Liberty, a duplicate cell, a truncated file, a setup/hold edge that
disagrees with `clocked_on`, and an unknown operator.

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

## Result on the committed Liberty files

Both files as committed (regenerated by `make table` after the fixes below), all 28 flops they hold, tt and ss:
**every case agrees** (12 to 36 (pin, check, edge, side) groups per cell, 1968 copies; every L - 5 / L + 5 copy
placed 2.0 to 8.0 ps from L on its side, 79 % within 4 to 6 ps; every far copy within 3 ps of L + 15). `evf_tspcs_1/_2`
are in neither file (withdrawn, not functional at ss; the corner files must hold the same cells, as OpenSTA links
every cell at each corner); the gate passes their items only because each file names them as left out and
`views/lib/dont_use.tsv` withdraws them (`flow/dont_use.sh`). Before they were left out, their typical-corner
constraints agreed too.

Damaged copies (tt), each caught on exactly the damaged (pin, check, edge):

| copy | damage | caught as |
|---|---|---|
| swap | evf_tspc_1 D hold rise 0.0393 <-> fall -0.0454 ns | D hold rise met side fails in the transient, D hold fall violated side passes |
| setup | evf_tspcmux_1 D0 setup fall 0.1713 -> 0.1311 ns (minimum over D1 = 0/1, `char.tsv` sh_states) | D0 setup fall met side: the D1 = 1 state fails |
| flip | evf_c2mos_1 D hold rise -0.0349 -> +0.0349 ns | D hold rise violated side passes |

## What the check found in the files before (commit 1158da8), and the fixes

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

## Non-monotonic push-out: the far side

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

## Time step (`sta_tran_spice.py`, `sta_tran_step.py`)

**What the check needs from the step.** A case sits 2..8 ps from L on its side (far side 12..18 ps), so:
- the pin offset handed to OpenSTA must be right to well under the 2 ps between the window and L;
- the transient's pass/fail (clock-to-Q against 1.10 x the reference) must not move, where a copy is near
  the limit, by more than the uniform 3 ps step already moves it against 1 ps. In the steep push-out
  region clock-to-Q moves up to 4.6 ps per ps of offset, so 0.7 ps of clock-to-Q is about 0.15 ps of
  offset there.

**Schedule.** The ngspice program takes one maximum step for the whole 3.01 ns transient, and at 3 ps it
spends about 85 % of its points at that cap where nothing moves (a deck without the cap takes 120-160
points instead of 1054). Each deck therefore runs in ngspice's shared library, whose step callback
(`ngSpice_Init_Sync`) caps the step:
- at 3 ps (`max_step_ps`) from 5 ps before each source edge after e1 (the clock's inactive edge, e2, every
  copy's D edges) to 200 ps after it (`fine_pre_ps`, `fine_post_ps`);
- at 3 ps after e2 until Q has crossed: the CK pin crossing + 1.10 x the reference clock-to-Q + 200 ps
  (a reference, whose clock-to-Q is not known yet, to the end);
- at 10 ps elsewhere (`coarse_step_ps`).

Not at e1: the state it captures is driven for the half period after it (Q) or written again before e2
(the master at the inactive edge, the D changes), and a window there moves no figure below. With one
window over the whole transient, the library gives the ngspice program's results to the last printed
digit (same ngspice 45).

**Study.** Cases were placed at a 1 ps step (uniform). The same decks were then run under each schedule,
and the table gives the largest difference from 1 ps over all copies, in ps; "near" is clock-to-Q within
1.0-1.2 x the reference, where the verdict is decided.

| cell (cases) | corner | schedule | offset | clock-to-Q near | clock-to-Q | reference | verdicts changed | points |
|---|---|---|---|---|---|---|---|---|
| evf_tspc_1 (12) | tt | 3 ps throughout (before) | 0.034 | 0.188 | 0.188 | 0.019 | 0 | 4215 |
|  |  | **3 / 10 ps windows (now)** | 0.034 | 0.187 | 0.187 | 0.018 | 0 | 2290 |
| evf_c2mos_1 (12) | tt | 3 ps throughout (before) | 0.024 | 0.071 | 2.988 | 0.012 | 0 | 4201 |
|  |  | **3 / 10 ps windows (now)** | 0.024 | 0.071 | 3.288 | 0.021 | 0 | 2384 |
| evf_tspcmux_1 (72) | tt | 3 ps throughout (before) | 0.031 | 0.060 | 0.064 | 0.016 | 0 | 22131 |
|  |  | **3 / 10 ps windows (now)** | 0.031 | 0.061 | 0.061 | 0.016 | 0 | 12115 |
| evf_c2mosxor_2 (48) | tt | 3 ps throughout (before) | 0.054 | 0.192 | 1.665 | 0.011 | 0 | 14772 |
|  |  | **3 / 10 ps windows (now)** | 0.054 | 0.211 | 1.721 | 0.009 | 0 | 8644 |
| evf_c2mosmux_2 (72) | tt | 3 ps throughout (before) | 0.045 | 0.746 | 0.793 | 0.014 | 0 | 22128 |
|  |  | **3 / 10 ps windows (now)** | 0.045 | 0.743 | 0.877 | 0.021 | 0 | 12882 |
| evf_etspcmux_1 (72) | tt | 3 ps throughout (before) | 0.045 | 0.057 | 0.940 | 0.007 | 0 | 22174 |
|  |  | **3 / 10 ps windows (now)** | 0.045 | 0.057 | 0.978 | 0.007 | 0 | 12143 |
| evf_tspc_1 (12) | ss | 3 ps throughout (before) | 0.018 | 0.049 | 0.285 | 0.009 | 0 | 4203 |
|  |  | **3 / 10 ps windows (now)** | 0.018 | 0.049 | 0.285 | 0.008 | 0 | 2379 |
| evf_c2mos_1 (12) | ss | 3 ps throughout (before) | 0.036 | 0.196 | 0.196 | 0.002 | 0 | 4202 |
|  |  | **3 / 10 ps windows (now)** | 0.036 | 0.199 | 0.199 | 0.007 | 0 | 2545 |
| evf_tspcmux_1 (72) | ss | 3 ps throughout (before) | 0.032 | 0.091 | 0.091 | 0.010 | 0 | 22113 |
|  |  | **3 / 10 ps windows (now)** | 0.033 | 0.087 | 0.087 | 0.010 | 0 | 12825 |
| evf_c2mosxor_2 (48) | ss | 3 ps throughout (before) | 0.039 | 0.122 | 0.493 | 0.019 | 0 | 14744 |
|  |  | **3 / 10 ps windows (now)** | 0.041 | 0.144 | 0.613 | 0.022 | 0 | 9312 |
| evf_c2mosmux_2 (72) | ss | 3 ps throughout (before) | 0.047 | 0.250 | 0.250 | 0.008 | 0 | 22130 |
|  |  | **3 / 10 ps windows (now)** | 0.043 | 0.374 | 0.374 | 0.013 | 0 | 13937 |
| evf_etspcmux_1 (72) | ss | 3 ps throughout (before) | 0.028 | 0.031 | 0.239 | 0.005 | 0 | 22114 |
|  |  | **3 / 10 ps windows (now)** | 0.028 | 0.038 | 0.250 | 0.016 | 0 | 12777 |

Over these 12 cell-corners (1 ps: 652110 points), the windows take 104233 points against 179127 at 3 ps
throughout, with the same largest differences from 1 ps: offsets 0.054 ps (3 ps: 0.054), clock-to-Q near the
limit 0.743 ps (0.746), references 0.022 ps (0.019), no verdict changed. Clock-to-Q far from the limit moves
up to 3.3 ps (3.0 ps at 3 ps throughout) on copies pushed out far beyond it, whose verdict it cannot change.

What each part of the schedule buys (an earlier run of the same study, the same 12 cell-corners, with the
e1 window and decks of up to 6 copies; largest differences from 1 ps):

| schedule | offset | clock-to-Q near | reference | points |
|---|---|---|---|---|
| 3 ps throughout | 0.060 | 0.618 | 0.019 | 131370 |
| 3 / 10 ps windows, with e1 | 0.060 | 0.620 | 0.022 | 81804 |
| coarse 20 ps | 0.061 | 1.285 | 0.051 | 71589 |
| coarse 20 ps, no e1 window | 0.061 | 1.285 | 0.051 | 64391 |
| coarse 40 ps | 0.148 | 1.765 | 0.256 | 66605 |
| coarse 20 ps, 120 ps windows | 0.142 | 2.544 | 0.154 | 61908 |
| fine 2 ps, coarse 20 ps | 0.039 | 0.937 | 0.042 | 97381 |
| fine 4 ps, coarse 20 ps | 0.142 | 1.633 | 0.058 | 59284 |

The coarse step is where a longer one goes wrong: at 20 ps clock-to-Q near the limit moves twice as much as at
3 ps throughout (evf_c2mosmux_2 ss 1.29 ps, evf_tspcmux_1 ss 0.39 ps), at 40 ps three times. Windows shorter
than 200 ps (120 ps) leave the nodes settling after the clock's inactive edge to the coarse step. The fine
step stays 3 ps: 4 ps moves offsets 0.14 ps and clock-to-Q near the limit 1.6 ps.

**The whole check, before and after** (`make sta-tran-check`, both committed Liberty files): in `cases.tsv`
every verdict column (q_ok, tran_pass, sta_verdict, agree, note) is identical for all 1968 cases. Placed
offsets moved by at most 0.03 ps (of the 6 ps window; tt 0.03, ss 0.01), OpenSTA slacks by at most 0.028 ps,
reference clock-to-Q by at most 0.02 ps, clock-to-Q by at most 0.1 ps but for three violated-side copies far
past the limit, which fail in both (tt hold rise: evf_c2mosnand_2 A 461.93 -> 460.18 ps, 1.86 x its reference;
evf_c2mosnand_1 A 409.31 -> 408.73 ps, 1.52 x; evf_c2mosnand_2 B 380.28 -> 379.90 ps, 1.53 x).
The copy runs are the same (325 at tt, 352 at ss) and every L - 5 / L + 5 copy is again 2.0 to 8.0 ps
from L, every far copy within 3 ps of L + 15.

## Copies per deck

All copies in one deck share ngspice's time step: every copy's edges add time points to all of them, while
reading the kit's models (about 0.1 s) is once per deck. With the windows, decks of 2, 3, 4, 6 and 8 copies
cost 105-120 s of CPU on the same five cells at tt (evf_tspcmux_1, evf_c2mosmux_2, evf_etspcxor_2,
evf_c2mos_1, evf_tspc_2), a spread within what the machine's load moves. Four copies to a deck are kept, in
the same order as before (one pin and state together), because the deck also sets the DC start of a cell's
floating nodes: the references of evf_c2mosnand_2 at ss in decks of their pin only (2 copies) instead of
4 in order gave pin A's reference clock-to-Q 272.220 against 271.897 ps, both at a 1 ps step.

## Damaged copies: the corner's decks are read

A damaged copy differs from the committed file in one (pin, check, edge), and runs one cell at the damage
corner after the whole corner has run in the same recipe. `--reuse` gives it that run's folder: a deck whose
inputs (deck, netlist, `.spiceinit`, `steps.tsv`) are byte for byte those of one that ran there to its end
takes that deck's results (`reused.txt` says which); ngspice is deterministic, so the results are the ones
the deck would give. The references and the decks of the other constraints are read; the damaged
constraint's decks and those they share run (swap 3, setup 12, flip 2 runs, against 5, 26 and 5).

## CPU (make sta-tran-check, all 30 flops, cores 6 and 7, JOBS=2)

Same machine and cores, one run after the other; CPU is user + system of every process of the stage
(flow/stagetime.sh), points are ngspice's accepted time points.

| stage | runs before | runs after | points before | points after | CPU s before | CPU s after |
|---|---|---|---|---|---|---|
| sta-tran-tt | 325 | 325 | 342663 | 190231 | 654.3 | 451.7 |
| sta-tran-ss | 352 | 352 | 370768 | 221002 | 843.7 | 492.4 |
| sta-tran-damaged-swap | 5 | 3 | 5258 | 1671 | 4.8 | 2.7 |
| sta-tran-damaged-setup | 26 | 12 | 27370 | 6878 | 44.0 | 14.1 |
| sta-tran-damaged-flip | 5 | 2 | 5252 | 1176 | 8.9 | 2.9 |
| total | 713 | 694 | 751311 | 420958 | 1555.7 | 963.8 |

The machine is shared: the same code's CPU moved by up to 20 % between runs (the first run before took 786.6
and 1062.8 s at tt and ss while another run shared core 7). Of a deck's CPU, reading and expanding the kit
models and the netlists is now about 30 % (it does not depend on the step), the DC operating point about 6 %,
and the transient the rest.
