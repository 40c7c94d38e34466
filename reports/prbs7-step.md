# prbs7 extracted transient: time step study

The transient of the extracted prbs7 block (`make design-tran-prbs7`, flow/designs/prbs7_tran.py) checks
the block's output bit for bit against the gate-level sequence and gives the energy/bit published in
reports/demonstrators.md, for the block built with evf_tspc_1 and for the one built with the kit's
sg13g2_dfrbpq_1 (the same deck). This study chose its `.tran` step and truncation-error factor
(spec/evalflop.toml [bench.prbs7_tran] step_ps, trtol) against the resolution the figure is stated to
(energy_resolution_fj, 0.5 fJ). Written by hand from the runs below.

History: an earlier study chose 20 ps with trtol 1 on an extraction whose capacitors flow/magic/extract.sh
had all moved into a kit buffer's subcircuit (fixed in 375443b); on the corrected extraction that deck is
0.92 fJ above the reference, so the study was run again, below.

Setup: corner tt (mos_tt, 1.20 V, 25 C), clock 1 GHz. Netlists: the routed prbs7 blocks of the build,
evf_tspc_1 routed at bd8412e and sg13g2_dfrbpq_1 at cfd875e (neither routed again here; the blocks'
inputs have changed since, the Liberty by the divider's entries), each extracted by flow/magic/extract.sh
of 32b5a9e with every capacitor in the subcircuit Magic wrote it in: evf_tspc_1 64 MOSFETs, 13,966
capacitors (13,791 in the block's own subcircuit), 4,045 circuit equations; sg13g2_dfrbpq_1 81 MOSFETs,
15,013 capacitors, 4,562 equations (two extractions of each, byte for byte equal). The bench script and
deck of 32b5a9e with only the step and trtol changed (the script's --step, --trtol and --tmax, each deck
written to its own folder under build/); ngspice-45 with KLU, one thread, each run alone on one core of
an AMD EPYC (taskset, cores 5, 6, 7; at most three runs at a time; the machine shared with other jobs).
CPU = user + system seconds of ngspice. Every run: 128 periods (edges 0 to 128), all 128 sampled bits
compared with the gate-level sequence.

## Step and tolerance

Energy/bit = the trapezoid sum of the supply currents over the accepted time points, 127 periods.
Reference: 2.5 ps step. "vs reference" from the unrounded figures; "per period" = the energy of each of
the 127 periods (T/8 after edge k to T/8 after edge k+1) minus the reference's same period, least and
greatest.

evf_tspc_1 block:

| `.tran` step (ngspice's cap) | trtol | bits equal | energy/bit fJ | vs reference fJ | per period fJ | accepted points | rejected | CPU s |
|---|---|---|---:|---:|---:|---:|---:|---:|
| 2.5 ps (reference) | 7 | 128 / 128 | 345.85 | - | - | 53,000 | 0 | 616 |
| 5 ps | 7 | 128 / 128 | 345.92 | +0.07 | +0.05 to +0.08 | 27,275 | 0 | 373 |
| **8 ps (chosen)** | **7** | 128 / 128 | **346.04** | **+0.19** | **+0.14 to +0.21** | **17,500** | 0 | **240** |
| 9 ps | 7 | 128 / 128 | 346.10 | +0.25 | +0.19 to +0.28 | 15,700 | 0 | 194 |
| 10 ps | 7 | 128 / 128 | 346.14 | +0.29 | +0.21 to +0.33 | 14,412 | 0 | 197 |
| 12.5 ps | 7 | 128 / 128 | 346.34 | +0.49 | +0.36 to +0.55 | 11,840 | 0 | 195 |
| 15 ps | 7 | 128 / 128 | 346.34 | +0.49 | +0.33 to +0.59 | 10,296 | 0 | 168 |
| 20 ps | 7 | 128 / 128 | 346.80 | +0.94 | +0.49 to +1.29 | 7,981 | 0 | 148 |
| 20 ps (the former setting) | 1 | 128 / 128 | 346.77 | +0.92 | +0.12 to +2.16 | 8,238 | 145 | 151 |
| 30 ps | 7 | 128 / 128 | 346.71 | +0.86 | +0.49 to +1.27 | 5,923 | 0 | 112 |
| 35 ps | 7 | 128 / 128 | 346.10 | +0.25 | -1.06 to +1.77 | 5,409 | 0 | 110 |
| 40 ps | 7 | 128 / 128 | 345.66 | -0.19 | -0.93 to +0.53 | 4,894 | 0 | 84 |
| 40 ps | 1 | 128 / 128 | 347.05 | +1.19 | -0.34 to +3.55 | 6,469 | 1,609 | 122 |
| 45 ps | 7 | 128 / 128 | 349.98 | +4.13 | +2.33 to +5.78 | 4,637 | 0 | 94 |
| 50 ps | 7 | 128 / 128 | 353.06 | +7.21 | +4.95 to +9.48 | 4,380 | 0 | 98 |
| 80 ps | 7 | 128 / 128 | 353.95 | +8.10 | +3.67 to +12.09 | 3,864 | 0 | 83 |
| no cap (max step 1 ns, `.tran` step 20 ps) | 7 | 128 / 128 | 355.03 | +9.17 | +3.79 to +14.71 | 3,609 | 106 | 79 |

sg13g2_dfrbpq_1 block (the same deck; the candidate steps and the former setting):

| `.tran` step (ngspice's cap) | trtol | bits equal | energy/bit fJ | vs reference fJ | per period fJ | accepted points | rejected | CPU s |
|---|---|---|---:|---:|---:|---:|---:|---:|
| 2.5 ps (reference) | 7 | 128 / 128 | 507.89 | - | - | 53,000 | 0 | 779 |
| 5 ps | 7 | 128 / 128 | 508.02 | +0.13 | +0.10 to +0.15 | 27,275 | 0 | 419 |
| **8 ps (chosen)** | **7** | 128 / 128 | **508.26** | **+0.37** | **+0.30 to +0.44** | **17,500** | 0 | **331** |
| 9 ps | 7 | 128 / 128 | 508.33 | +0.44 | +0.36 to +0.53 | 15,700 | 0 | 308 |
| 10 ps | 7 | 128 / 128 | 508.40 | +0.51 | +0.40 to +0.64 | 14,412 | 0 | 235 |
| 20 ps (the former setting) | 1 | 128 / 128 | 508.76 | +0.87 | -0.77 to +3.03 | 8,370 | 303 | 170 |

The evf_tspc_1 table's variants are those of the earlier study plus 8, 9, 12.5, 15, 30, 35, 45 and 50 ps,
run to find where the error stops growing with the step and to place the chosen step once the kit-flop
block was seen to need a smaller one than its own.

- 10 ps and 5 ps differ from the reference by +0.29 and +0.07 fJ on the evf_tspc_1 block and by +0.51 and
  +0.13 fJ on the sg13g2_dfrbpq_1 block (ratios 4.1 and 4.1, the step squared), so each reference is
  within about 0.04 fJ of its step-to-zero limit.
- With trtol 7 ngspice's truncation-error control rejects no point up to an 80 ps cap: the cap alone
  sets the step. trtol 1 makes it cut steps (145 rejected at 20 ps, 1,609 at 40 ps) without bringing the
  energy nearer the reference at either cap.
- Up to 30 ps every period's energy of the evf_tspc_1 block lies above the reference's. At 35 and 40 ps
  the periods' errors take both signs (-1.06 to +1.77 and -0.93 to +0.53 fJ) and their mean comes within
  0.5 fJ by cancellation; 45 ps, one step further, is 4.13 fJ high in every period. Where a block's edges
  fall within a step changes with every routing, so a setting whose mean meets the resolution only
  through errors of both signs does not keep it on the next netlist: the choice asks every period to be
  within the resolution.
- Chosen: **8 ps, trtol 7** (ngspice's default), the largest step tried at which the energy of every one of
  the 127 periods of both blocks is within the stated 0.5 fJ of its reference's (evf_tspc_1 +0.14 to
  +0.21 fJ, sg13g2_dfrbpq_1 +0.30 to +0.44 fJ), and so the means too (+0.19 and +0.37 fJ); all 128 bits
  equal in both. 9 ps meets 0.5 fJ in both means but not in every period of the kit-flop block (up to
  +0.53 fJ); 10 ps misses it in the kit-flop block's mean (+0.51 fJ). The stated resolution stays 0.5 fJ
  (summary.tsv gives the energy/bit to 0.1 fJ).
- Cost: 17,500 accepted points and 240 s of one core for the evf_tspc_1 block against 8,238 points and
  151 s for the former 20 ps with trtol 1 (gate stage `tran block prbs7 evf_tspc_1`, budget 18,000
  points). The kit-flop block's transient (`make designs-report`) is not part of `make test` and has no
  budget.

## Energy measurement and window

The deck integrates the three supply currents it saves (`.save`) from the raw file by the trapezoid sum,
not with `.measure tran ... integ`, whose Simpson weights wherever consecutive steps are equal (every
capped step) do not cancel the trapezoidal method's alternating capacitor currents; the first clock edge
comes 500 ps after the operating point (the steady state) and the deck ends at the end of the energy
window. Both were chosen with the earlier study; its comparison runs of them were not repeated here.

## Published figure

reports/demonstrators.md, prbs7 energy/bit, from `make design-tran-prbs7` with this deck for both flops
(the same netlists, the same figures as the study's 8 ps runs): evf_tspc_1 346.8 fJ (20 ps, trtol 1) to
346.0 fJ (346.04; reference 345.85), sg13g2_dfrbpq_1 508.8 to 508.3 fJ (508.26; reference 507.89). The
report regenerated by flow/orfs/report.py from this build differs from the committed one in these two
figures and in the ser8div rows, which this build does not hold (ser8div not routed in it); those rows
stay as committed.
