# make test stage times

Last run: 2026-12-17 12:46 UTC on 2 cores; wall time 3544 s (59 min); 617 passed, 0 failed.
Stages run in parallel (make -j), so their sum exceeds the wall time; start/end in seconds since the run began. Slowest 25:

| stage | seconds | start s | end s |
|---|---:|---:|---:|
| regen-char | 1578.6 | 183 | 1762 |
| tran block prbs7 evf_tspc_1 | 730.7 | 183 | 914 |
| sta-tran-tt | 611.4 | 2326 | 2937 |
| sta-tran-ss | 557.0 | 2938 | 3495 |
| cargo test | 393.3 | 2976 | 3369 |
| liberty-test | 387.6 | 1935 | 2323 |
| orfs allcells evf_tspc_1 | 259.8 | 1121 | 1381 |
| postlayout | 195.4 | 2319 | 2515 |
| drc mixed | 129.1 | 2049 | 2178 |
| regen-retention | 117.4 | 1931 | 2048 |
| drc block des8 | 107.4 | 1614 | 1721 |
| drc block allcells | 107.4 | 3369 | 3476 |
| orfs ser8 evf_tspc_1 | 104.5 | 916 | 1021 |
| regen-char-pairs | 104.2 | 1762 | 1866 |
| drc block ser8 | 101.0 | 1498 | 1599 |
| orfs des8 evf_tspc_1 | 100.0 | 1021 | 1121 |
| drc block prbs7 | 99.8 | 1382 | 1482 |
| cargo build | 88.3 | 0 | 89 |
| drc batch cells+arrays | 66.4 | 1784 | 1850 |
| dominance | 64.1 | 2230 | 2294 |
| orfs prbs7 evf_tspc_1 | 48.8 | 102 | 151 |
| sta-tran-damaged-setup | 38.1 | 3500 | 3538 |
| pex block prbs7 evf_tspc_1 | 32.2 | 151 | 183 |
| schematic-evf_c2mosmux_2 | 28.9 | 2597 | 2626 |
| damage drc m1space | 26.6 | 3477 | 3504 |

Sum of all 136 stages: 6817 s.
