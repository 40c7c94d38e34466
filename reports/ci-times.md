# make test stage times

Last run: 2026-12-16 13:56 UTC on 2 cores; wall time 3300 s (55 min); 521 passed, 0 failed.
Stages run in parallel (make -j), so their sum exceeds the wall time. Slowest 25:

| stage | seconds |
|---|---:|
| regen-char | 1122.3 |
| tran block prbs7 evf_tspc_1 | 789.9 |
| liberty-test | 678.6 |
| postlayout | 260.1 |
| orfs allcells evf_tspc_1 | 198.0 |
| regen-retention | 194.3 |
| drc mixed | 171.4 |
| cargo test | 119.2 |
| drc block allcells | 111.0 |
| drc block prbs7 | 96.1 |
| dominance | 89.8 |
| orfs ser8 evf_tspc_1 | 89.7 |
| drc block ser8 | 87.4 |
| orfs des8 evf_tspc_1 | 86.8 |
| drc block des8 | 86.8 |
| regen-char-pairs | 78.3 |
| cargo build | 66.4 |
| orfs prbs7 evf_tspc_1 | 66.2 |
| drc batch cells+arrays | 63.3 |
| pex block prbs7 evf_tspc_1 | 46.7 |
| schematic-evf_c2mosmux_2 | 36.6 |
| damage drc m1space | 35.4 |
| schematic-evf_c2mosmux_1 | 34.7 |
| schematic-evf_c2mosxor_1 | 31.8 |
| schematic-evf_c2mosnand_2 | 31.4 |

Sum of all 131 stages: 5434 s.

Measured in a fresh clone of commit 5bea68e with `.ci/run` under `taskset -c 0,1` (JOBS=2), other work kept
off those two cores: **3300 s, under the 60-minute budget**, 521 passed, 0 failed. Before this session's
changes (e2d722b, without the prbs7 transient and the comparison regeneration): 3632 s. What moved it: one
kit DRC run for all 62 cells and arrays, the Metal2 track search pruned (layout 141 -> 17 s), 50 ps steps in
the functional transients, the prbs7 transient's inputs made first (it ran 197-987 s), the characterisation at
3303 instead of 7315 CPU s. Next saving, not yet measured: `regen-char` (1122 s) started only at 2100 s, after
make's first walk over all goals, because its file target hangs off a phony `regen-force`; without that it
would overlap the block checks.
