# Liberty setup/hold: OpenSTA against transient simulation (`make sta-tran-check`)

The check asks whether the scalar setup/hold constraints in `views/lib/evalflop_{typ_1p20V_25C,slow_1p08V_125C}.lib`
are right. OpenSTA's verdict on a placed data edge is compared with the transient's verdict on the same edge.
It does not use `crates/charz`. `flow/liberty/sta_tran.py` (Python 3, stdlib only) parses the Liberty under check
and writes its own ngspice decks from the bench that the Liberty header states. `flow/liberty/sta_tran.tcl`
reads OpenSTA's slack.

## How to run

    make -o build/pex.stamp sta-tran-check JOBS=8      # both corners, every flop (LIB_FLOPS), then 3 damaged copies
    flow/liberty/sta_tran.py --lib views/lib/evalflop_typ_1p20V_25C.lib --corner tt --pex build/pex \
        --out build/liberty/statran/tt --jobs 8 [CELL...]
    flow/liberty/damage_lib.py --lib IN --out build/.../x.lib swap-hold|setup-min|flip-hold --cell C [--pin P --edge E ...]
    flow/liberty/sta_tran_step.py --lib ... --corner tt --out build/... --steps 10,5,3,2,1 CELL...   # max-step study

Outputs are written to `build/liberty/statran/<corner>/`:
- `summary.tsv`: one line per cell and corner, with pass/fail and the disagreeing (pin, check, edge, side).
- `cases.tsv`: one line per case and state.
- `<cell>/r*_*/`: the decks.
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

## Max-step study (`sta_tran_step.py`)

Cases were placed at 1 ps max step. The same decks were then rerun at each step, and the table gives the largest
difference from 1 ps over all copies, in ps. The "cases" column counts copies; there are 8 per (pin, state).

| cell (cases) | corner | step | offset | clock-to-Q | clock-to-Q within 1.0-1.2 x ref | reference | verdicts changed |
|---|---|---|---|---|---|---|---|
| evf_tspc_1 (8) | tt | 10 | 0.256 | 2.745 | 2.745 | 0.380 | 0 |
| | | 5 | 0.093 | 0.601 | 0.601 | 0.036 | 0 |
| | | **3** | 0.050 | 0.137 | 0.137 | 0.019 | 0 |
| | | 2 | 0.013 | 0.039 | 0.039 | 0.005 | 0 |
| evf_tspcmux_1 (48) | tt | 10 | 0.520 | 1.741 | 0.487 | 0.164 | 0 |
| | | 5 | 0.141 | 1.401 | 0.122 | 0.045 | 0 |
| | | **3** | 0.038 | 0.502 | 0.029 | 0.016 | 0 |
| | | 2 | 0.014 | 0.289 | 0.017 | 0.015 | 0 |
| evf_c2mosxor_2 (32) | tt | 10 | 0.467 | 12.567 | 12.567 | 0.098 | 0 |
| | | 5 | 0.128 | 2.426 | 2.426 | 0.036 | 0 |
| | | **3** | 0.046 | 0.639 | 0.639 | 0.011 | 0 |
| | | 2 | 0.018 | 0.218 | 0.218 | 0.005 | 0 |
| evf_tspc_1 (8) | ss | 10 | 0.301 | 0.948 | 0.948 | 0.036 | 0 |
| | | 5 | 0.073 | 0.191 | 0.191 | 0.027 | 0 |
| | | **3** | 0.017 | 0.056 | 0.056 | 0.009 | 0 |
| | | 2 | 0.012 | 0.021 | 0.021 | 0.003 | 0 |
| evf_tspcmux_1 (48) | ss | 10 | 0.326 | 6.441 | 0.532 | 0.128 | 0 |
| | | 5 | 0.083 | 1.478 | 0.155 | 0.036 | 0 |
| | | **3** | 0.025 | 0.457 | 0.078 | 0.010 | 0 |
| | | 2 | 0.010 | 0.164 | 0.061 | 0.005 | 0 |
| evf_c2mosxor_2 (32) | ss | 10 | 0.537 | 4.648 | 4.648 | 0.049 | 0 |
| | | 5 | 0.103 | 0.655 | 0.655 | 0.034 | 0 |
| | | **3** | 0.021 | 0.194 | 0.194 | 0.019 | 0 |
| | | 2 | 0.012 | 0.068 | 0.068 | 0.016 | 0 |

**3 ps is used.** At 3 ps:
- offsets are within 0.05 ps and references within 0.02 ps;
- clock-to-Q is within 0.64 ps.

The largest clock-to-Q difference is on a copy in the steep push-out region, where clock-to-Q moves 4.6 ps per ps
of offset (evf_c2mosxor_2 tt, A setup rise viol: 0.62 ps of clock-to-Q, 0.02 ps of offset). Clock-to-Q of
pushed-out copies moves up to 2.4 ps at 5 ps and up to 12.6 ps at 10 ps.

## Copies per deck

All copies in one deck share ngspice's time step, so a large deck costs more per copy. These figures are for
evf_tspcmux_1 at 3 ps; an empty deck costs 0.09 s.

| copies per deck | 1 | 2 | 4 | 8 | 16 |
|---|---|---|---|---|---|
| CPU per copy | 0.40 s | 0.365 s | 0.365 s | 0.41 s | 0.52 s |

At 5 ps, a 48-copy deck costs 0.49 s per copy, against 0.30 s for one copy alone. The check therefore packs 4
copies to a deck, one pin and state together, and runs the decks of a round on one pool of `--jobs` workers.

## CPU and wall time (all 30 flops, 8 cores, JOBS=8)

The work is fixed:
- 840 copies per corner (2 references and 8 cases per (pin, state));
- 916 copy runs at tt and 956 at ss, in 244 and 257 decks;
- the placement reruns are about 10 % of the copy runs.

Its CPU time depends on what else runs on the machine:

| run | ngspice CPU tt + ss | wall tt + ss | machine |
|---|---|---|---|
| final code, sta_tran.py direct | 371 + 392 = **764 s** | 55 + 58 s | quiet |
| before the met-sibling placement (982 / 1066 copy runs) | 356 + 413 = 769 s | 63 + 65 s | quiet |
| before the met-sibling placement (982 / 1066 copy runs) | 414 + 483 = 897 s | 54 + 63 s | another session's ngspice running |
| final code, make sta-tran-check | 502 + 620 = 1122 s (make total 1175 s user, 210 s wall) | | another session's OpenROAD flow running |

On a quiet machine a copy run costs about 0.40 s of CPU. The three damaged copies add about 15 s CPU, and OpenSTA
takes about 0.2 s per cell. On CI's 2 cores, expect about 400 s of wall time for the target when nothing else is
running. Nearly all the CPU is in ngspice.

With the same verdicts, a 4 ps max step would save roughly 15 %. It would, however, let clock-to-Q of pushed-out
copies move by up to 1.4 ps, which is not "well under 1 ps".
