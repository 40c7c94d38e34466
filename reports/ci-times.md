# make test stage times

Last run: 2026-12-16 21:47 UTC on 2 cores; wall time 2610 s (43 min); 584 passed, 0 failed.
Stages run in parallel (make -j), so their sum exceeds the wall time; start/end in seconds since the run began. Slowest 25:

| stage | seconds | start s | end s |
|---|---:|---:|---:|
| regen-char | 1273.9 | 121 | 1395 |
| tran block prbs7 evf_tspc_1 | 536.8 | 121 | 658 |
| sta-tran-ss | 395.2 | 2188 | 2583 |
| sta-tran-tt | 367.3 | 1821 | 2188 |
| liberty-test | 314.6 | 1526 | 1841 |
| orfs allcells evf_tspc_1 | 226.8 | 658 | 885 |
| cargo test | 211.8 | 2218 | 2429 |
| postlayout | 129.0 | 1688 | 1817 |
| drc block allcells | 103.5 | 1063 | 1166 |
| orfs des8 evf_tspc_1 | 97.7 | 963 | 1061 |
| regen-retention | 83.1 | 1522 | 1605 |
| drc mixed | 80.5 | 2430 | 2510 |
| orfs ser8 evf_tspc_1 | 78.1 | 885 | 963 |
| regen-char-pairs | 76.1 | 1395 | 1471 |
| drc block prbs7 | 74.0 | 1178 | 1252 |
| drc block ser8 | 70.1 | 1263 | 1333 |
| drc block des8 | 66.6 | 1344 | 1410 |
| drc batch cells+arrays | 46.6 | 1432 | 1479 |
| cargo build | 44.4 | 1 | 45 |
| dominance | 42.8 | 1631 | 1674 |
| orfs prbs7 evf_tspc_1 | 37.6 | 55 | 93 |
| pex block prbs7 evf_tspc_1 | 28.2 | 93 | 121 |
| sta-tran-damaged-setup | 20.4 | 2586 | 2606 |
| schematic-evf_c2mosxor_2 | 19.9 | 1962 | 1981 |
| damage drc m1space | 18.6 | 2511 | 2529 |

Sum of all 136 stages: 5002 s.

Measured in a fresh clone of commit aaf09a2 with `.ci/run` under `taskset -c 0,1` (JOBS=2) while an ORFS block
run used cores 2-5 for its first 25 minutes: **2610 s, under the 60-minute budget**, 584 passed, 0 failed, all 17
damaged copies caught. The commit before the characteriser's walk above its result and the check's far side
(a31ff6d, same conditions with characterisation runs on the other cores): 2871 s. What this issue added: the
STA-against-transient check (sta-tran-tt/ss, 763 s on the two cores, its three damaged copies 28 s), the mux
states and the finer brackets in the characterisation's regeneration; what it saved: regen-char now starts at
121 s (the extraction is made in the first pass and regen-char is the first goal; it waited until 1564 s behind
a prerequisite still being made on make's first walk), so it overlaps the block flows. Commits after aaf09a2
change only reports (demonstrators.md, this file).
