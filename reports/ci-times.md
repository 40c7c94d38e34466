# make test stage times

Last run: 2026-12-17 22:42 UTC at b010229 on 2 cores of 8 (AMD EPYC); wall time 2114 s (35 min); 652 passed, 1 failed.

Stages run in parallel (make -j), so their sums exceed the wall time. Wall and CPU seconds (user + system of every process the stage ran) are reported, never gated: they differ between machines. The gate's budget is a count, the same on every machine: the ngspice runs of a stage and their accepted transient time points, against `[budget.stage]` of spec/evalflop.toml (`make test` fails a stage over either; flow/budget.py). Start and end in seconds since the run began.

Before: the same stages in the run of reports/ci-stages-before.tsv (last stage ended 4576 s after the start; stage wall sum 8727 s, CPU sum 7828 s, 4066 ngspice runs, 3072124 accepted points).

CPU seconds of all the checks (every process of make test): 4156 s, of which 4095 s in the stages below.

| stage | wall s | CPU s | start s | end s | ngspice runs | budget | accepted points | budget | wall s before | CPU s before |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| sta-tran-tt | 550.0 | 789.7 | 1015 | 1565 | 460 | 470 | 529110 | 540000 | 908.2 | 939.6 |
| sta-tran-ss | 529.0 | 824.9 | 1566 | 2095 | 460 | 470 | 572122 | 590000 | 970.8 | 921.1 |
| cargo test | 365.4 | 150.6 | 1616 | 1981 | 0 |  | 0 |  | 602.9 | 280.4 |
| tran block prbs7 evf_tspc_1 | 278.9 | 226.7 | 162 | 441 | 1 | 1 | 8359 | 8600 | 679.8 | 462.7 |
| liberty-test | 269.8 | 333.8 | 730 | 999 | 354 | 370 | 277006 | 290000 | 466.8 | 511.7 |
| orfs allcells evf_tspc_1 | 162.7 | 193.4 | 441 | 604 | 0 |  | 0 |  | 288.7 | 239.0 |
| regen-char | 150.1 | 189.7 | 162 | 312 | 374 | 390 | 349050 | 360000 | 1708.6 | 2200.5 |
| postlayout | 106.4 | 108.7 | 1002 | 1108 | 64 | 66 | 204254 | 210000 | 217.2 | 210.7 |
| drc mixed | 105.6 | 67.5 | 787 | 893 | 0 |  | 0 |  | 156.2 | 90.7 |
| drc block allcells | 104.8 | 46.7 | 1981 | 2086 | 0 |  | 0 |  | 228.8 | 88.2 |
| orfs des8 evf_tspc_1 | 102.1 | 93.5 | 441 | 543 | 0 |  | 0 |  | 152.0 | 110.6 |
| orfs ser8 evf_tspc_1 | 91.4 | 91.2 | 349 | 441 | 0 |  | 0 |  | 147.1 | 106.8 |
| cargo build | 73.4 | 142.5 | 1 | 74 | 0 |  | 0 |  | 94.9 | 181.4 |
| drc block prbs7 | 64.1 | 40.5 | 544 | 608 | 0 |  | 0 |  | 126.2 | 76.1 |
| regen-retention | 56.9 | 55.1 | 730 | 787 | 170 | 180 | 33267 | 34000 | 143.8 | 141.8 |
| dominance | 51.8 | 51.9 | 936 | 988 | 294 | 300 | 0 | 0 | 78.3 | 72.9 |
| orfs prbs7 evf_tspc_1 | 47.5 | 53.5 | 86 | 134 | 0 |  | 0 |  | 61.9 | 69.3 |
| drc block ser8 | 39.7 | 39.0 | 608 | 648 | 0 |  | 0 |  | 103.9 | 61.7 |
| drc block des8 | 39.1 | 38.4 | 618 | 657 | 0 |  | 0 |  | 93.8 | 57.3 |
| regen-char-pairs | 36.1 | 47.8 | 312 | 348 | 84 | 86 | 71060 | 73000 | 123.7 | 154.5 |
| schematic-evf_c2mosmux_2 | 32.5 | 13.4 | 1198 | 1231 | 6 |  | 19257 |  | 50.6 | 21.6 |
| pex block prbs7 evf_tspc_1 | 28.1 | 28.0 | 134 | 162 | 0 |  | 0 |  | 42.5 | 42.4 |
| schematic-evf_c2mosmux_1 | 26.8 | 10.9 | 1171 | 1198 | 6 |  | 19244 |  | 44.8 | 19.3 |
| drc batch cells+arrays | 26.5 | 26.1 | 664 | 690 | 0 |  | 0 |  | 68.0 | 39.8 |
| schematic-evf_c2mosnand_2 | 25.8 | 10.0 | 1252 | 1278 | 6 |  | 19363 |  | 42.1 | 17.7 |
| schematic-evf_c2mosxor_2 | 25.5 | 11.0 | 1299 | 1325 | 6 |  | 19274 |  | 47.4 | 19.4 |
| schematic-evf_c2mos_2 | 23.8 | 9.7 | 1148 | 1171 | 6 |  | 19189 |  | 29.7 | 16.0 |
| schematic-evf_c2mosnand_1 | 21.4 | 9.3 | 1231 | 1252 | 6 |  | 19158 |  | 36.3 | 15.9 |
| schematic-evf_c2mosxor_1 | 20.7 | 9.8 | 1278 | 1299 | 6 |  | 19244 |  | 37.0 | 18.2 |
| schematic-evf_c2mos_1 | 20.4 | 7.8 | 1127 | 1147 | 6 |  | 19163 |  | 20.4 | 13.1 |
| schematic-evf_etspcnand_2 | 19.3 | 7.4 | 1426 | 1445 | 13 |  | 19325 |  | 20.7 | 13.3 |
| schematic-evf_tspcmux_2 | 19.2 | 7.8 | 1516 | 1535 | 6 |  | 19337 |  | 20.3 | 11.1 |
| schematic-evf_etspcmux_1 | 17.0 | 7.0 | 1376 | 1393 | 13 |  | 19296 |  | 19.8 | 13.1 |
| schematic-evf_tspcmux_1 | 16.8 | 6.7 | 1499 | 1516 | 6 |  | 19296 |  | 19.4 | 11.5 |
| schematic-evf_etspcxor_1 | 16.5 | 7.1 | 1445 | 1462 | 13 |  | 19229 |  | 16.2 | 10.4 |
| schematic-evf_etspcmux_2 | 16.4 | 7.9 | 1393 | 1410 | 13 |  | 19363 |  | 15.1 | 10.5 |
| schematic-evf_etspcnand_1 | 16.1 | 6.3 | 1410 | 1426 | 13 |  | 19249 |  | 12.9 | 8.3 |
| pex | 15.6 | 15.0 | 86 | 102 | 0 |  | 0 |  | 21.4 | 20.1 |
| schematic-evf_etspcxor_2 | 14.8 | 8.5 | 1462 | 1477 | 13 |  | 19295 |  | 20.7 | 14.0 |
| schematic-evf_tspcr_2 | 14.6 | 7.3 | 1567 | 1581 | 13 |  | 19449 |  | 20.3 | 12.9 |
| schematic-evf_etspcf_2 | 14.6 | 6.7 | 1362 | 1376 | 13 |  | 19437 |  | 13.8 | 9.3 |
| schematic-evf_tspcnand_1 | 13.7 | 5.4 | 1535 | 1549 | 6 |  | 19205 |  | 13.9 | 10.1 |
| schematic-evf_etspc_2 | 13.4 | 6.4 | 1336 | 1349 | 13 |  | 19278 |  | 25.5 | 11.0 |
| lvs block allcells | 12.6 | 7.6 | 2086 | 2099 | 0 |  | 0 |  | 18.4 | 11.9 |
| schematic-evf_etspcf_1 | 12.4 | 5.5 | 1349 | 1361 | 13 |  | 19392 |  | 17.0 | 7.5 |
| layout | 12.4 | 24.5 | 74 | 86 | 0 |  | 0 |  | 15.0 | 29.6 |
| schematic-evf_tspc_2 | 11.8 | 5.7 | 1487 | 1499 | 6 |  | 19257 |  | 12.1 | 8.6 |
| damage drc m1space | 11.5 | 9.0 | 2099 | 2110 | 0 |  | 0 |  | 44.9 | 16.5 |
| schematic-evf_etspc_1 | 10.8 | 5.3 | 1325 | 1335 | 13 |  | 19214 |  | 24.5 | 10.4 |
| schematic-evf_tspcxor_1 | 10.6 | 6.2 | 1597 | 1607 | 6 |  | 19229 |  | 23.5 | 11.8 |
| schematic-evf_tspc_1 | 10.4 | 4.8 | 1477 | 1487 | 6 |  | 19280 |  | 12.0 | 7.7 |
| schematic-evf_tspcnand_2 | 10.2 | 6.5 | 1549 | 1559 | 6 |  | 19403 |  | 16.5 | 11.5 |
| liberty-arc-check | 10.0 | 10.5 | 1002 | 1012 | 29 | 30 | 31349 | 32000 |  |  |
| schematic-evf_tspcxor_2 | 8.1 | 7.2 | 1607 | 1616 | 6 |  | 19360 |  | 22.7 | 12.4 |
| schematic-evf_tspcs_2 | 7.8 | 4.7 | 1589 | 1597 | 6 |  | 19276 |  | 12.8 | 8.5 |
| schematic-evf_tspcr_1 | 7.6 | 6.3 | 1559 | 1567 | 13 |  | 19497 |  | 14.3 | 9.4 |
| lvs block ser8 | 7.4 | 7.1 | 611 | 618 | 0 |  | 0 |  | 19.4 | 10.7 |
| schematic-evf_tspcs_1 | 7.4 | 3.8 | 1582 | 1589 | 6 |  | 19194 |  | 8.8 | 5.8 |
| damage lvs cutnode | 7.1 | 3.8 | 910 | 917 | 0 |  | 0 |  | 15.6 | 6.8 |
| lvs block des8 | 6.9 | 6.8 | 648 | 655 | 0 |  | 0 |  | 19.4 | 11.0 |
| lvs block prbs7 | 6.8 | 6.5 | 604 | 611 | 0 |  | 0 |  | 21.0 | 11.4 |
| damage lvs swapsd0 | 4.8 | 3.5 | 919 | 924 | 0 |  | 0 |  | 14.7 | 7.4 |
| lvs evf_tspcxor_2 | 4.0 | 3.8 | 726 | 730 | 0 |  | 0 |  | 8.3 | 5.9 |
| lvs evf_tspcs_2 | 4.0 | 3.9 | 722 | 726 | 0 |  | 0 |  | 6.1 | 6.0 |
| lvs evf_tspcs_1 | 4.0 | 3.8 | 721 | 725 | 0 |  | 0 |  | 5.9 | 5.5 |
| lvs evf_tspcxor_1 | 4.0 | 3.8 | 725 | 729 | 0 |  | 0 |  | 6.3 | 5.9 |
| lvs evf_tspcr_2 | 3.8 | 3.8 | 718 | 722 | 0 |  | 0 |  | 6.1 | 6.0 |
| lvs evf_etspcnand_1 | 3.7 | 3.6 | 697 | 700 | 0 |  | 0 |  | 6.6 | 5.6 |
| lvs evf_tspcr_1 | 3.7 | 3.7 | 718 | 721 | 0 |  | 0 |  | 5.5 | 5.2 |
| lvs evf_etspcxor_2 | 3.6 | 3.6 | 704 | 707 | 0 |  | 0 |  | 5.1 | 5.0 |
| lvs evf_etspcf_2 | 3.6 | 3.6 | 693 | 697 | 0 |  | 0 |  | 4.5 | 4.2 |
| lvs evf_etspcxor_1 | 3.6 | 3.5 | 700 | 704 | 0 |  | 0 |  | 4.7 | 4.6 |
| lvs evf_tspcmux_1 | 3.5 | 3.5 | 711 | 714 | 0 |  | 0 |  | 8.8 | 6.2 |
| lvs evf_tspc_1 | 3.5 | 3.5 | 707 | 711 | 0 |  | 0 |  | 6.4 | 5.8 |
| lvs evf_etspcmux_2 | 3.5 | 3.4 | 697 | 700 | 0 |  | 0 |  | 6.7 | 5.0 |
| lvs evf_etspcnand_2 | 3.5 | 3.4 | 700 | 704 | 0 |  | 0 |  | 6.0 | 5.0 |
| lvs evf_tspcnand_1 | 3.5 | 3.3 | 714 | 718 | 0 |  | 0 |  | 5.1 | 4.7 |
| lvs evf_tspc_2 | 3.5 | 3.5 | 707 | 711 | 0 |  | 0 |  | 6.4 | 5.0 |
| lvs evf_etspc_2 | 3.5 | 3.4 | 689 | 693 | 0 |  | 0 |  | 4.6 | 4.3 |
| lvs evf_tspcmux_2 | 3.4 | 3.4 | 711 | 714 | 0 |  | 0 |  | 6.6 | 4.9 |
| lvs evf_c2mosxor_1 | 3.4 | 3.3 | 679 | 683 | 0 |  | 0 |  | 9.3 | 5.4 |
| lvs evf_tspcnand_2 | 3.4 | 3.2 | 714 | 718 | 0 |  | 0 |  | 6.1 | 6.0 |
| lvs evf_c2mos_1 | 3.4 | 3.2 | 659 | 663 | 0 |  | 0 |  | 7.5 | 4.9 |
| lvs evf_inv_1 | 3.4 | 3.4 | 704 | 707 | 0 |  | 0 |  | 6.0 | 5.6 |
| lvs evf_c2mosnand_2 | 3.3 | 3.1 | 676 | 679 | 0 |  | 0 |  | 10.9 | 5.4 |
| lvs evf_etspcf_1 | 3.3 | 3.1 | 690 | 693 | 0 |  | 0 |  | 5.3 | 5.2 |
| lvs evf_etspcmux_1 | 3.3 | 3.3 | 693 | 697 | 0 |  | 0 |  | 5.9 | 4.7 |
| lvs evf_c2mosxor_2 | 3.3 | 3.2 | 683 | 686 | 0 |  | 0 |  | 6.4 | 5.4 |
| lvs evf_etspc_1 | 3.3 | 3.2 | 686 | 689 | 0 |  | 0 |  | 4.6 | 4.6 |
| damage lvs swapdck | 3.3 | 3.2 | 2108 | 2111 | 0 |  | 0 |  | 16.7 | 6.4 |
| lvs evf_c2mosnand_1 | 3.2 | 2.9 | 673 | 676 | 0 |  | 0 |  | 9.0 | 5.7 |
| sta-tran-damaged-flip | 3.2 | 4.5 | 2099 | 2102 | 4 |  | 5229 |  | 10.2 | 10.2 |
| lvs evf_c2mosmux_2 | 3.2 | 3.0 | 670 | 673 | 0 |  | 0 |  | 9.8 | 5.2 |
| lvs evf_c2mos_2 | 3.1 | 2.9 | 663 | 667 | 0 |  | 0 |  | 8.1 | 5.2 |
| lvs evf_c2mosmux_1 | 3.1 | 3.0 | 667 | 670 | 0 |  | 0 |  | 10.0 | 6.1 |
| damage lvs cutvia | 3.0 | 2.8 | 2111 | 2114 | 0 |  | 0 |  | 21.1 | 4.9 |
| damage lvs nocont | 2.9 | 2.7 | 2105 | 2108 | 0 |  | 0 |  | 21.3 | 7.2 |
| damage dominance | 2.3 | 2.2 | 991 | 993 | 14 | 15 | 0 | 0 |  |  |
| damage sim swapsd0 | 2.1 | 2.1 | 2111 | 2113 | 1 |  | 3470 |  | 12.6 | 4.5 |
| sta-tran-damaged-swap | 1.9 | 2.5 | 2095 | 2097 | 4 |  | 4985 |  | 5.6 | 5.6 |
| sta-tran-damaged-setup | 1.4 | 1.6 | 2097 | 2099 | 1 |  | 704 |  | 55.0 | 55.3 |
| sta-tran-damaged-table-min | 1.4 | 1.8 | 2103 | 2105 | 3 |  | 3535 |  |  |  |
| damage sim cutnode | 1.4 | 1.1 | 918 | 919 | 1 |  | 3145 |  | 4.0 | 2.0 |
| sta-tran-damaged-swap-slew | 1.0 | 1.3 | 2102 | 2103 | 2 |  | 2338 |  |  |  |
| template | 0.6 | 0.3 | 787 | 787 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_tspc_2 | 0.5 | 0.2 | 902 | 903 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_tspcxor_1 | 0.5 | 0.3 | 907 | 907 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_etspc_1 | 0.5 | 0.2 | 897 | 897 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_c2mosnand_2 | 0.5 | 0.3 | 895 | 896 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_tspcs_1 | 0.5 | 0.2 | 906 | 906 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcr_1 | 0.5 | 0.2 | 905 | 905 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_etspcxor_2 | 0.5 | 0.3 | 901 | 901 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_c2mosnand_1 | 0.5 | 0.3 | 895 | 895 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcr_2 | 0.5 | 0.2 | 905 | 906 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_tspcmux_1 | 0.5 | 0.2 | 903 | 903 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_tspc_1 | 0.5 | 0.2 | 902 | 902 | 0 |  | 0 |  | 1.1 | 0.4 |
| xor evf_c2mos_1 | 0.5 | 0.3 | 893 | 893 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcs_2 | 0.5 | 0.2 | 906 | 907 | 0 |  | 0 |  | 0.6 | 0.3 |
| xor evf_tspcnand_2 | 0.5 | 0.2 | 904 | 905 | 0 |  | 0 |  | 1.1 | 0.4 |
| xor evf_tspcmux_2 | 0.5 | 0.3 | 903 | 904 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_inv_1 | 0.5 | 0.2 | 901 | 902 | 0 |  | 0 |  | 0.6 | 0.3 |
| xor evf_etspcnand_2 | 0.4 | 0.2 | 900 | 900 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_c2mosmux_1 | 0.4 | 0.2 | 894 | 894 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_etspcf_2 | 0.4 | 0.2 | 898 | 898 | 0 |  | 0 |  | 0.9 | 0.3 |
| xor evf_c2mosmux_2 | 0.4 | 0.2 | 894 | 895 | 0 |  | 0 |  | 0.9 | 0.5 |
| xor evf_tspcnand_1 | 0.4 | 0.2 | 904 | 904 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_etspcmux_1 | 0.4 | 0.2 | 898 | 899 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_tspcxor_2 | 0.4 | 0.2 | 907 | 908 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_etspcnand_1 | 0.4 | 0.2 | 899 | 900 | 0 |  | 0 |  | 1.1 | 0.4 |
| xor evf_etspcmux_2 | 0.4 | 0.3 | 899 | 899 | 0 |  | 0 |  | 0.8 | 0.3 |
| xor evf_etspcf_1 | 0.4 | 0.2 | 897 | 898 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_etspc_2 | 0.3 | 0.2 | 897 | 897 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_c2mos_2 | 0.3 | 0.2 | 893 | 894 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_c2mosxor_1 | 0.3 | 0.3 | 896 | 896 | 0 |  | 0 |  | 1.0 | 0.5 |
| xor evf_etspcxor_1 | 0.2 | 0.2 | 900 | 901 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_c2mosxor_2 | 0.2 | 0.2 | 896 | 897 | 0 |  | 0 |  | 0.9 | 0.5 |
| rules block allcells | 0.1 | 0.1 | 659 | 659 | 0 |  | 0 |  | 0.3 | 0.1 |
| rules block ser8 | 0.0 | 0.1 | 659 | 659 | 0 |  | 0 |  | 0.1 | 0.1 |
| rules block des8 | 0.0 | 0.0 | 659 | 659 | 0 |  | 0 |  | 0.1 | 0.1 |
| rules block prbs7 | 0.0 | 0.0 | 543 | 543 | 0 |  | 0 |  | 0.1 | 0.0 |

Sum of the 140 stages: wall 4007 s, CPU 4095 s, 2584 ngspice runs, 2677736 accepted points.
