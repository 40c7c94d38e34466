# Characterisation speed (issue 6) and what changed in the method

Measured on this machine (6 cores shared with other work; ngspice 45, one thread per run, JOBS=5 on
cores 2-7). **CPU** = user + system time of the ngspice processes (`charz-char`/`charz-lib` print it;
`EVF_RUNLOG=FILE` appends one line per run: dir, deck, wall s, CPU s). Wall times on a loaded machine
run 1.1-2x the CPU time of a run; CPU is the figure that carries to a 2-core CI machine.

## Where the time went (before, commit c58607e, `make table` runs)

| stage | runs | CPU s | wall s (JOBS=5) |
|---|---:|---:|---:|
| char: PRBS7 energy + clock-to-Q (129 periods, 1 copy) | 64 | 754 | |
| char: 0 % / 100 % activity (3 copies x 34 periods) | 64 | 699 | |
| char: setup/hold (4 rounds x 14 copies x 7 ns) | 256 | 2924 | |
| char: toggle (3 rounds x 3 decks) | 576 | 429 | |
| char total | 960 | 4806 | 1419 |
| char-pairs (12 flop + kit gate benches, tt) | 180 | 1118 | 372 |
| Liberty grid (12 copies, 4 edges) + power/leakage (4 copies, 83 ns) | 122 | 992 | 340 |
| retention (2 decks per round, 14 copies of 7 hold lengths) | 80 | 399 | 143 |
| **total of a regeneration** | 1342 | **7315** | 2274 |

`make test` ran the Liberty runs again (liberty-check, 992 CPU s) and the energy deck of every flop at
tt again (char-check, about 380 CPU s); comparison.md and datasheet.md were not regenerated there.

Per cell and corner the setup/hold search was 60 % of it (46 CPU s), the two energy decks 30 %.

## What a copy costs

The same 7 ns setup/hold deck of evf_c2mos_1 with 1, 2, 7 and 14 DUT copies: 0.69, 1.29, 5.47,
13.4 CPU s (0.69 .. 0.96 s per copy; 738 .. 774 time points). Device evaluation (PSP103 through OSDI)
is 70 % of the run (perf); every copy is evaluated at every time point, so a copy costs as much CPU as
a run of its own, and copies whose sources switch at different times force time points on each other.
Packing copies saves the start-up of a run (0.2 CPU s) and wall time, not CPU. So:

- searches are run one trial per arc and round (a binary bisection is the fewest trials for a
  bracket), with the arcs of one cell as the copies of one deck per round and all cells' decks of a
  round in parallel;
- the Liberty grid is one deck per CK slew (its 4 loads switch together) plus a power deck: 0.75x the
  CPU of one deck with everything for evf_tspc_1 (reports/bench-char.md), 0.70x for evf_c2mosmux_2
  and evf_etspcxor_1;
- retention: one deck per hold length (its 4 cases switch together): 399 -> 189 CPU s.

The step control could not be loosened: with the maximum step at 20/50/100 ps instead of 10 ps the
energy deck ran 1.4-2x faster but clock-to-Q moved by 0.3/4/5 ps (against 2 ps steps, which agree
with 10 ps within 0.1 ps and 0.3 % energy); a tighter reltol or trtol with a larger step was no
better. All benches now state the step explicitly (`.tran step stop 0 step`); the Liberty runs went
from 20 to 10 ps: at 20 ps a 22 ps output transition came out 21 % long and the CK pin charge 6 %
high (against 2 ps) unless other copies' source events happened to add time points.

## Shorter runs with the same result

- **Energy, 0 %, 100 %, function, clock-to-Q**: one deck per cell and corner on a de Bruijn sequence
  (0000100110101111 repeated, 3 warm-up periods, 16 measured: 20 ns instead of 129 + 3 x 34 ns). Each
  measured period sees a different 4-bit data history; a cyclic PRBS7 period holds each history 8
  times (0000: 7), so E_PRBS7 = (8 x sum - E(0000)) / 127 when a period's energy depends on the last
  four bits. Check (`charz-char run --full-prbs --energy-only`, all 127 periods of a cyclic PRBS7
  measured, every cell and both corners): largest difference **0.05 fJ/bit** (evf_c2mosxor_1 tt,
  42.76 vs 42.81). 0 % and 100 % from the histories 0000/1111 and 0101/1010 against 30-period runs
  of D held / alternating (8 cells, both corners): within 0.11 fJ, except evf_tspcs_2 at ss
  (6.21 vs 3.55 fJ at 0 %; the cell is not functional there). 2.2 CPU s instead of 22.7 per cell and
  corner.
- **Toggle rate**: bisection on the same geometric grid as before (64 steps over 0.5-16 GHz), one
  deck per round (6 instead of 9); the slow corner starts from 0.45-0.8 x the typical rate. Every
  cell and corner gives the same grid frequency as before.
- **Setup/hold**: the measured edge 2 ns after a first edge at 0.2 ns from the DC start (3.15 ns
  runs instead of 7 ns), binary bisection to 4.7 ps (8 rounds, the slow corner seeded from the
  typical one: 1.3-2.4 x its offset +-20 ps, about 6 rounds), the 10 % push-out point interpolated
  between the two closing trials when the failing one failed by push-out alone. Against the earlier
  4-section search (4.7 ps, passing end): every figure within 5.5 ps.

## After (this change), regeneration of comparison.md, datasheet.md and both Liberty files

Clean clone, `make -k JOBS=5 table-regen liberty-check char-check liberty-arc-check` (the runs of
`make test` for these checks; the machine less loaded than for the `make table` run beside it):

| stage | runs | CPU s (make test run) | wall s (JOBS=5) | CPU s (make table run) |
|---|---:|---:|---:|---:|
| char (64 cell-corners, 157 setup/hold sensitizations incl. per data input of the merged flops) | 1413 | 2171 | 458 | 2522 |
| char-pairs (tt) | 180 | 202 | 45 | 216 |
| Liberty runs (per CK slew + power deck + 2 DC decks) | 354 | 761 | 156 | 748 |
| retention | 260 | 169 | 36 | 192 |
| **total** | 2207 | **3303 (55 core-min)** | 695 | 3678 |

Before: 7315 CPU s (122 core-min), 2274 s wall at JOBS=5 (2313 s at JOBS=4 in the issue). In
`make test` the Liberty runs are made once and read by both liberty-check and table-regen, and
char-check reads the table-regen run instead of simulating again: before, liberty-check and
char-check cost about 992 + 380 CPU s; now liberty-check + table-regen + char-check cost 3303 CPU s,
about 1930 CPU s (16 min on 2 cores) more.

Of the 2171 CPU s of the char run, setup/hold is about 1700 (the 84 sensitizations per data input of
the merged-logic flops, issue 8, are new and about half of it), toggle 300, energy 165.

## Leakage and clock-pin energy (negative values)

- The clock-pin energy was the supply energy of each half period after a CK edge: charge coupled
  into the cell at one edge returns to the supply at the other, so one half could be negative
  (evf_tspcs_1 tt: -1.59 / +1.62 fJ). Now: the supply energy of one whole period with D held (the
  state returns, the stored charge cancels), integrated by the simulator itself (a 1 F capacitor fed
  with the supply current over the window, consistent with its own integration of the device
  charges), half on each edge. evf_tspcs_1 tt: 0.10 fJ per period.
- The leakage was the supply current averaged over 5 ns, 60 ns after the last edge: dynamic nodes
  still drift then, and charge the clock pumped above VDD (a node of evf_tspc_1 sits at 1.34 V after
  the edge) flows back into the supply: evf_tspcmux_2 tt -488 pW, evf_tspcs_1 CK low -11.3 pW. A
  later window does not settle it (evf_tspc_1 tt: 1163/490/302/249/202 pW at 2/10/30/60/200 ns),
  and a plain DC operating point loses the dynamic states (evf_tspc_1: up to 354 nA). Now: every node
  voltage 2 ns after the clock's last transition, then the DC solution from there with the inputs
  held, stored levels that would leak away held at their rail; leakage = power of all sources
  together = power dissipated in the cell (>= 0). Static cells: their DC leakage (evf_c2mos_1 tt
  232 pW; the 60 ns average was 435 pW, not settled).

## Why not 15 core-minutes

A setup/hold trial is a 3.15 ns run of the cell with three kit inverters at 10 ps steps, about
0.45 CPU s, and a trial gives one pass/fail bit: 1200 ps to 4.7 ps needs 8 of them per arc (6 at the
seeded slow corner). 157 sensitizations x 4 arcs x ~7 trials is about 4400 trials. Cheaper would
be: fewer sensitizations (one state of the other inputs per data input instead of the worst of
two), a coarser final bracket (9.4 ps: one round less), a shorter first clock phase (about -16 %),
or ideal instead of kit-inverter drivers (-10 to -25 %). None of these was taken here: each changes
what the figures mean.

## The gate's Liberty, retention and post-layout runs (stage counts)

Each stage's command alone, before (commit 1759b81) and after, one after the other on the same two
cores (`--jobs 2`); CPU = user + system of every process of the stage (flow/stagetime.sh), accepted
transient time points as counted for the gate's budget:

| stage | ngspice runs | accepted points | CPU s |
|---|---:|---:|---:|
| liberty-test (both corners) | 354 -> 354 | 306886 -> 277006 | 451 -> 427 |
| regen-retention | 260 -> 170 | 70814 -> 33267 | 136 -> 74 |
| postlayout | 64 -> 64 | 302624 -> 204254 | 198 -> 170 |
| liberty-arc-check (now a stage of its own) | 29 -> 29 | 35997 -> 31349 | 14 -> 13 |

- **Liberty clock-to-Q decks** stop at the clock's return T/2 after the last active edge instead of
  0.9 T after it: the last crossing a table reads (ss, the slowest CK ramp into the largest load)
  comes 1.7 ns after that edge. ngspice's steps do not depend on the stop time, so lib.tsv and both
  Liberty files regenerate byte for byte. The removed tail was settled (cheap) time points: -10 %
  points, -5 % CPU. The power deck is unchanged: its held-state voltages 2 ns after the clock's last
  transition start the leakage operating points, and taking them 0.5 ns after instead moved 48 of 62
  leakage figures (up to 5.4 pW).
- **Retention**: each round goes up its holds and stops at the first hold some case loses; the
  figure is that first lost hold of the grid, so the holds above it (up to 41 us, the longest runs)
  were never read. retention.tsv, comparison.md and datasheet.md byte-identical. A deck is short
  (about 200 points); reading the kit's model library is about 0.14 CPU s of each run's 0.3-0.4.
- **Post-layout check**: a largest internal step of 200 ps with Gear integration instead of the
  50 ps print step with the trapezoidal rule (spec [bench.postlayout]). All 64 decks against a 10 ps
  trapezoidal run: samples within 0.8 mV (before 0.09 mV), output extremes within 37 mV (as before),
  no sample changes its logic level; every result and mismatch count unchanged, the damaged
  cutnode/swapsd0 runs still give 37 and 19 mismatches, cycle by cycle the same. The trapezoidal rule
  at 200 ps rang by up to 86 mV on the extremes. The points left are mostly the clock and data edges.
