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

**Placement.** Every L is tested at L + 5 ps (met side) and L - 5 ps (violated side) in every state:
- Offsets are measured at the pins (D pin 50 % minus CK pin 50 %).
- The reference copies calibrate the drivers. The met copies run first; the violated copies start from their
  met sibling's first-run error.
- A copy that lands outside 2..8 ps on its side of L is re-timed from its own measurement and rerun, at most
  3 times.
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

## Results on the committed Liberty files (all 30 flops, tt and ss)

Every cell fails at both corners. The disagreements are listed below.

**Holds.** Every data pin's hold pair disagrees, one side on each edge. The Liberty value for the rising edge is
the measured fall value, and the reverse.

| cell | disagreeing holds (both corners) |
|---|---|
| evf_tspc_1 | D hold rise met, D hold fall viol |
| evf_etspcf_1 (`!CK`) | D hold rise viol, D hold fall met |

The other cells follow the same pattern.

Exceptions:
- **evf_etspcmux_1 S**: its rise/fall holds are 29.4/32.0 ps at tt, so the swap stays within the 5 ps margin.
- **evf_tspcs_\* at ss**: see below.

Example, evf_tspc_1 tt (L = -44.3 for hold rise, +39.4 for hold fall):

| case | offset | Q at e2 + 0.9 ns | clock-to-Q | STA verdict | transient verdict |
|---|---|---|---|---|---|
| hold rise | -38.8 ps | wrong | - | met | fail |
| hold fall | +35.4 ps | right | 99.96 ps (ref 97.97 ps) | violated | pass |

**Setups.** Setup disagreements at L + 5 ("met") mean the Liberty value is too small. Those at L - 5 ("viol") mean
it is too large.

| cell | tt | ss |
|---|---|---|
| evf_c2mosmux_1, _2 | D0 setup rise met, D0 setup fall met, D1 setup fall met | D0/D1 setup rise and fall met |
| evf_etspcmux_1, _2 | D0, D1 setup fall met | D0, D1 setup fall met |
| evf_tspcmux_1 | D0, D1 setup fall met | D0, D1 setup fall met |
| evf_tspcmux_2 | D0, D1 setup fall met; D0, D1 setup rise viol | same |
| evf_tspcs_1 | D setup rise viol | D setup rise met |
| evf_tspcs_2 | D setup rise viol, D setup fall met | D setup rise met, D setup fall met |

All other setups agree, including every S setup of the mux cells and all A/B setups of the NAND and XOR cells.

### Mux D0/D1 setup: worst over states against the Liberty

`sta_tran.py` has no search mode. These figures come from a one-off sweep of this bench: a 4 ps grid from L - 40
to L + 120, with the 10 % crossing interpolated. The table gives the worst state against the Liberty, in ps.

| cell | corner | D0 setup fall, D1=0 / D1=1 | Liberty | D1 setup fall, D0=0 / D0=1 | Liberty |
|---|---|---|---|---|---|
| evf_tspcmux_1 | tt | 130.9 / **171.1** | 131.1 | 139.2 / **175.2** | 139.3 |
| evf_tspcmux_1 | ss | 214.7 / **278.8** | 214.6 | 225.8 / **283.9** | 225.9 |
| evf_tspcmux_2 | tt | 126.7 / **169.5** | 127.8 | 149.5 / **189.2** | 150.7 |
| evf_tspcmux_2 | ss | 207.5 / **276.2** | 208.9 | 242.1 / **306.6** | 243.7 |
| evf_c2mosmux_1 | tt | 224.6 / **275.1** | 224.9 | 240.4 / **289.5** | 240.8 |
| evf_c2mosmux_1 | ss | 364.1 / **444.0** | 364.0 | 388.5 / **466.9** | 388.6 |
| evf_c2mosmux_2 | tt | 163.6 / **203.9** | 164.6 | 187.6 / **226.5** | 188.8 |
| evf_c2mosmux_2 | ss | 263.1 / **326.8** | 263.2 | 300.5 / **361.9** | 300.4 |
| evf_etspcmux_1 | tt | 127.3 / **158.4** | 127.0 | 127.0 / **164.7** | 126.7 |
| evf_etspcmux_1 | ss | 212.2 / **261.5** | 212.5 | 211.9 / **271.5** | 212.1 |
| evf_etspcmux_2 | tt | 106.3 / **136.2** | 106.4 | 109.0 / **165.0** | 109.5 |
| evf_etspcmux_2 | ss | 176.6 / **223.1** | 176.6 | 180.7 / **269.6** | 180.8 |

- **Setup fall.** The Liberty holds the setup of the state where the other data input is 0. Within about 1 ps it
  equals this bench's figure for that state. The worst state (the other data input at 1) is 30-89 ps larger.
- **C2MOS mux setup rise.** This is also a worst-state case: the state with the other data input at 1 is larger.

| cell | corner | D0 rise, worst vs Liberty | D1 rise, worst vs Liberty |
|---|---|---|---|
| evf_c2mosmux_1 | tt | 273.7 vs 267.1 | 286.9 vs 283.3 (within the margin) |
| evf_c2mosmux_1 | ss | 444.5 vs 432.4 | 467.1 vs 459.4 |
| evf_c2mosmux_2 | tt | 188.5 vs 182.0 | 212.0 vs 209.1 |
| evf_c2mosmux_2 | ss | 313.6 vs 302.7 | 354.8 vs 349.4 |

## Holds swapped back (damage `swap-hold --cell all` applied to today's files)

With the holds swapped back, every hold agrees at both corners except those of the withdrawn evf_tspcs_*. Each
corner then has 22 of 30 cells passing. The 8 that still fail are:
- the six mux cells, with the D0/D1 worst-state setups above, plus evf_tspcmux_2's setup rise (finding 1);
- evf_tspcs_1/_2 (finding 3).

The five cells named in the brief (tspc_1, etspcf_1, tspcmux_1, tspcnand_1, tspcxor_1) agree on every hold at tt
and ss.

**Verdicts depend on where a copy lands in its window.** An earlier version of the placement started the
violated-side copies from the drivers' calibration alone. Some of them landed only 2.3-3.6 ps below L, and these
holds disagreed on the violated side: the copy passed.

| cell, corner, case | L | copy landed at | boundary measured with this bench |
|---|---|---|---|
| evf_tspc_2 tt, hold fall | -36.2 | -38.6 (passes) | between -38.4 (pass) and -39.4 (fail) |
| evf_etspcf_1 tt, hold rise | -17.4 | -20.8 (passes) | between -21.3 and -22.3 |
| evf_tspcmux_2 tt, D1 hold fall | -86.5 | -88.8 / -89.5 (pass) | between -89.3 and -91.3 |

The same happened on evf_etspcf_2 tt hold rise, evf_etspc_2 ss hold fall and evf_tspcnand_1 ss B hold fall. All of
these are holds where D changes before the edge, so a violation shows as Q failing rather than as push-out.

In each case the Liberty value is 2.5-4.7 ps on the safe side of the boundary. That matches the characteriser's
final bisection bracket, 1200 ps / 256 = 4.7 ps: when the failing end failed by Q rather than by push-out, it
reports the passing end.

The final placement starts violated copies from their met sibling's error. They now land nearer L - 5 and these
cases agree. About 77 % of copies land within 1 ps of L +- 5, and all land within 3 ps of it.

This is a property of the 2..8 ps window in the brief:
- a Liberty error under 2 ps always agrees;
- an error over 8 ps never agrees;
- an error of 2-8 ps agrees or not depending on where the copy lands.

The characteriser should resolve these holds to within about 2 ps, by interpolating or by bisecting two more rounds.

## Findings that keep the check and the Liberty apart (with numbers)

1. **When the reference's D changes (bench definition).** The characteriser's reference changes D 1.0 ns before
   e2. That is exactly the clock's inactive edge: both ideal sources start at e2 - 1 ns. Clock-to-Q has a step
   there. For evf_tspcmux_2 tt, D0 rise, D1 = 0, clock-to-Q at e2 by D offset is:

   | D offset before e2 | 100-950 ps | 999 ps | 1050 ps | >= 1100 ps |
   |---|---|---|---|---|
   | clock-to-Q | 127.3 ps | 129.25 ps | 132.2 ps | 132.86 ps |

   evf_c2mosmux_1 ss (S fall, D0=1 D1=0) is still settling at 0.8 ns:

   | D offset before e2 | 0.8 ns | 1.0 ns | >= 1.1 ns |
   |---|---|---|---|
   | clock-to-Q | 312.9 ps | 309.6 ps | 309.12 ps |

   This check changes D 1.2 ns before e2. That is on the flat part of both curves, and D then changes in the phase
   after e1, as it does when an upstream flop launches it. The choice moves the evf_tspcmux_2 D0/D1 setup rise from
   the Liberty's 46.0/41.7 ps to 31.1/27.8 ps (tt), and from 82.8/78.8 to 57.6/57.0 ps (ss). With that move, the
   copies at L - 5 pass, which gives "setup rise viol".

   A study run with the reference at 1.0 ns, like the characteriser's (`--early 1000`, not the check), removes
   every such disagreement: evf_tspcmux_2 setup rise and evf_tspcs_* tt. What is left is the holds and the mux
   D0/D1 worst-state setups. This bench therefore reproduces the characteriser wherever the definitions coincide.
   The single-state setups in the table above agree with the Liberty within about 1 ps.

   **The characteriser's fix should move its reference off the clock's inactive edge, to at least 1.1 ns.** If it
   does not, the corrected files will still disagree on evf_tspcmux_2 D0/D1 setup rise at both corners.
2. **Non-monotonic push-out (evf_etspcmux_1 tt, D0/D1 setup rise).** From -16 to +8 ps of setup, the
   clock-to-Q / reference ratio sits at 1.096-1.104: it passes at -12.5 and -8.6 ps, fails from -4.7 to +7.4 ps,
   and passes again from +12.3 ps. The Liberty's -16.6 ps is at the lower end of this plateau. The check tests
   L +- 5 (-11.6 passes, -21.6 fails), so it agrees. Even so, offsets that are larger than L by 12-24 ps fail the
   10 % criterion by up to 0.4 %. The 10 % criterion is ill-conditioned here. A two-point check cannot see this;
   the safe scalar would be about +10 ps.
3. **evf_tspcs_1/_2 at ss (withdrawn: `dont_use.tsv`, not functional at ss).**
   - The Liberty's setup rise of 0.800 ns is the bisection's bracket end.
   - evf_tspcs_1, capture 1 (setup rise, hold fall): the reference clock-to-Q is 715.5 ps. At 805 ps of setup,
     Q reaches 50 % 742.6 ps after the edge but is not beyond 90 % VDD at 0.9 ns, so it fails. The setup rise met
     side (805 ps) and the hold fall met side (66 ps) fail.
   - evf_tspcs_2 ss: Q never reaches 1 (reference clock-to-Q NaN).
   - Its hold rise is 0.800 ns (a NaN in char.tsv). It cannot be placed: the return edge would come 0.805 ns after
     e2, while Q is read at 0.9 ns. The note says "not placed".

   No Liberty value can agree for these cells at ss. At tt, their setup rise (398/477 ps) depends on the reference
   time (finding 1) and agrees with a 1.0 ns reference. The check reports them as failures; it does not skip them.

## Damaged copies (make sta-tran-check, tt)

A damaged copy counts as caught only when the check disagrees on the damaged (pin, check, edge) of that cell.
Any disagreement elsewhere in the cell does not count.

| copy | damage | today |
|---|---|---|
| swap | evf_tspc_1 D hold rise and fall exchanged | **NOT caught**: on today's files the swap *fixes* the pair, and evf_tspc_1 then agrees everywhere. It is caught once the corrected Liberty lands. |
| setup | evf_tspcmux_1 D0 setup fall replaced by the minimum over states: 130.9 ps (D1 = 0; worst 171.1 ps with D1 = 1) | caught. The value comes from char.tsv `sh_states` when that column exists, and from `DAMAGE_SETUP_VALUE` until then. |
| flip | evf_c2mos_1 D hold rise, -89.0 to +89.0 | caught (violated side passes). With the corrected Liberty (-34.8 to +34.8) it is caught with about 60 ps to spare. |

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
