# prbs7 extracted transient: time step study

**Measured on a misplaced extraction.** Every run below read a netlist whose capacitors flow/magic/extract.sh
had all moved into the first subcircuit of the file, a kit buffer's (the script sorted them across the whole
file; since 375443b it sorts them within each subcircuit). With each capacitor where Magic wrote it, the
committed deck (20 ps, trtol 1) gives 346.77 fJ/bit (8,238 accepted points, 160 s of one core) and a 5 ps
step with ngspice's default trtol 345.92 fJ/bit (27,275 points, 394 s), 0.85 fJ apart, beyond the 0.5 fJ the
figure is stated to; 128 of 128 bits equal the gate-level sequence in both (tt, the routed evf_tspc_1 prbs7
of ea5e791, one core of an AMD EPYC each). The study below has not been repeated on the corrected
extraction: its step, tolerance and resolution are those chosen on the misplaced one.

The transient of the extracted prbs7 block (`make design-tran-prbs7`, flow/designs/prbs7_tran.py) checks
the block's output bit for bit against the gate-level sequence and gives the energy/bit published in
reports/demonstrators.md. This study chose its `.tran` step and truncation-error factor
(spec/evalflop.toml [bench.prbs7_tran] step_ps, trtol, energy_resolution_fj). Written by hand from the
runs below.

Setup: corner tt (mos_tt, 1.20 V, 25 C), clock 1 GHz; netlist: the Magic extraction of the routed
evf_tspc_1 prbs7 block of the main build at 1759b81 (64 MOSFETs, 13,966 capacitors, 7,476 circuit
equations); ngspice-45 with KLU, one thread, each run alone on one core of an AMD EPYC (taskset; the
machine shared with other jobs). CPU = user + system seconds of ngspice. Every run: 128 periods
(edges 0 to 128), all 128 sampled bits compared.

## Step and tolerance (the committed deck)

Energy/bit = the trapezoid sum of the supply currents over the accepted time points, 127 periods.
Reference: 2.5 ps step.

| `.tran` step (ngspice's cap) | trtol | bits equal | energy/bit fJ | vs reference fJ | accepted points | rejected | CPU s |
|---|---|---|---:|---:|---:|---:|---:|
| 2.5 ps (reference) | 7 | 128 / 128 | 228.57 | - | 53,000 | 0 | 1,385 |
| 5 ps | 7 | 128 / 128 | 228.66 | +0.09 | 27,275 | 0 | 821 |
| 10 ps | 7 | 128 / 128 | 229.00 | +0.43 | 14,412 | 0 | 489 |
| 20 ps | 7 | 128 / 128 | 228.79 | +0.22 | 7,981 | 0 | 327 |
| **20 ps (chosen)** | **1** | 128 / 128 | **228.97** | **+0.40** | **8,359** | 314 | **326** |
| 40 ps | 7 | 128 / 128 | 234.60 | +6.03 | 4,894 | 0 | 273 |
| 40 ps | 1 | 128 / 128 | 229.07 | +0.50 | 7,247 | 1,603 | 391 |
| 80 ps | 7 | 128 / 128 | 234.24 | +5.67 | 3,864 | 0 | 225 |
| no cap (max step 1 ns) | 7 | 128 / 128 | 233.54 | +4.97 | 3,610 | 127 | 199 |

- 10 ps and 5 ps differ from the reference by +0.43 and +0.09 fJ (ratio 4.8, about the step squared),
  so the reference is within 0.03 fJ of the step-to-zero limit.
- With ngspice's default trtol = 7 the truncation-error control rejects no point up to an 80 ps cap:
  the cap alone sets the step, and the energy jumps between 20 and 25 ps (on a 16-period copy of the
  deck, against its 2 ps run: 20 ps +0.03 %, 25 ps +1.4 %, 30 ps +2.1 %, 40 ps +3.7 %), where an edge of the block falls
  into one step. With trtol = 1 the control cuts those steps itself: at twice the chosen cap (40 ps)
  the energy stays within 0.5 fJ. The chosen 20 ps with trtol 1 therefore does not sit at that edge,
  for about the same CPU as plain 20 ps.
- Chosen: 20 ps, trtol 1: the same 128 bits, energy/bit 0.40 fJ from the reference. Stated resolution
  of the energy/bit: 0.5 fJ (summary.tsv gives it to 0.1 fJ).

## Energy measurement

Before this study the deck took the energy from `.measure tran ... integ`. ngspice's INTEG
(com_measure2.c) uses Simpson's 3/8 or 1/3 rule wherever consecutive time steps are equal, which they
are under a step cap; the trapezoidal method's capacitor currents alternate from point to point, and
Simpson's 1-4-1 weights do not cancel that, so the result depends on the step erratically. The
trapezoid sum of the same points is the charge the simulation moved. The same decks with the old
measurement (edge 0 at 2 ns, end 75 ps after the window, otherwise identical):

| step | energy/bit fJ, `.measure integ` | accepted points |
|---|---:|---:|
| 2.5 ps | 228.58 | 53,630 |
| 10 ps (the former setting) | 230.46 | 14,570 |
| 20 ps | 230.57 | 8,060 |
| 40 ps | 242.70 | 4,934 |
| 80 ps | 219.76 | 3,884 |
| no cap | 233.54 | 3,613 |

At 2.5 ps and without a cap (few equal steps) both measurements agree; at 10 ps INTEG was 1.89 fJ above
the reference. The deck now saves the three supply currents and the output (`.save`), and the script
integrates and samples them from the raw file.

## Simulated window

Before: the operating point is the steady state (supply current flat to 2 ppm from 0 to 1.98 ns in the
former deck), so the first clock edge now comes 500 ps after it instead of 2 ns (start_ps). After: the
deck ends at the end of the energy window (T/8 after edge 128) instead of 75 ps later. The bits read
are 0 to 127 (T/10 before edges 1 to 128) and the energy window runs from T/8 after edge 1 to T/8 after
edge 128; both need every edge 0 to 128, so all 128 periods stay. Together 158 fewer points at 10 ps
(14,570 to 14,412).

## Published figure

reports/demonstrators.md, prbs7 / evf_tspc_1 energy/bit: 230.46 fJ before, 229.0 fJ (228.97) now. The
change is the measurement, not the step: the former figure was 1.89 fJ above the fine-step reference,
the new one is 0.40 fJ above it, within the stated 0.5 fJ. Gate stage `tran block prbs7 evf_tspc_1`:
1 ngspice run, 14,570 accepted points and 487 s CPU before (10 ps, `.measure integ`), 1 run, 8,359
points and 331 s CPU after (the committed script and spec), both on the same core.
