# make test stage times

Last run: 2026-12-17 02:51 UTC on 2 cores; wall time 3102 s (51 min); 606 passed, 0 failed.
Stages run in parallel (make -j), so their sum exceeds the wall time; start/end in seconds since the run began. Slowest 25:

| stage | seconds | start s | end s |
|---|---:|---:|---:|
| regen-char | 1221.2 | 143 | 1364 |
| sta-tran-tt | 601.5 | 1949 | 2550 |
| sta-tran-ss | 510.2 | 2551 | 3061 |
| tran block prbs7 evf_tspc_1 | 491.9 | 143 | 635 |
| liberty-test | 428.5 | 1517 | 1946 |
| cargo test | 385.1 | 2578 | 2963 |
| orfs allcells evf_tspc_1 | 198.2 | 635 | 833 |
| postlayout | 187.4 | 1897 | 2085 |
| drc mixed | 119.4 | 1626 | 1745 |
| regen-retention | 108.0 | 1517 | 1625 |
| orfs des8 evf_tspc_1 | 98.7 | 920 | 1018 |
| drc block allcells | 97.1 | 1020 | 1117 |
| regen-char-pairs | 91.9 | 1364 | 1456 |
| orfs ser8 evf_tspc_1 | 86.0 | 833 | 919 |
| drc block des8 | 77.1 | 1303 | 1380 |
| drc block ser8 | 76.8 | 1213 | 1290 |
| cargo build | 73.2 | 1 | 74 |
| dominance | 72.3 | 1801 | 1873 |
| drc block prbs7 | 72.2 | 1130 | 1202 |
| drc batch cells+arrays | 52.7 | 1409 | 1462 |
| orfs prbs7 evf_tspc_1 | 34.0 | 84 | 118 |
| sta-tran-damaged-setup | 30.3 | 3065 | 3096 |
| schematic-evf_c2mos_2 | 29.2 | 2125 | 2154 |
| schematic-evf_c2mosnand_2 | 29.1 | 2219 | 2248 |
| schematic-evf_c2mosxor_2 | 26.8 | 2272 | 2299 |

Sum of all 136 stages: 5900 s.
