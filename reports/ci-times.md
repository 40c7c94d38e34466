# make test stage times

Last run: 2026-12-18 21:02 UTC at ecf78f5 on 2 cores of 8 (AMD EPYC); wall time 2756 s (45 min); 957 passed, 0 failed.

Stages run in parallel (make -j), so their sums exceed the wall time. Wall and CPU seconds (user + system of every process the stage ran) are reported, never gated: they differ between machines. The gate's budget is a count, the same on every machine: the ngspice runs of a stage and their accepted transient time points, against `[budget.stage]` of spec/evalflop.toml (`make test` fails a stage over either; flow/budget.py). Start and end in seconds since the run began.

Before: the same stages in the run of reports/ci-stages-before.tsv (last stage ended 4576 s after the start; stage wall sum 8727 s, CPU sum 7828 s, 4066 ngspice runs, 3072124 accepted points).

CPU seconds of all the checks (every process of make test): 5418 s, of which 5289 s in the stages below.

| stage | wall s | CPU s | start s | end s | ngspice runs | budget | accepted points | budget | wall s before | CPU s before |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| sta-tran-ss | 512.4 | 790.9 | 2139 | 2651 | 460 | 470 | 572122 | 590000 | 970.8 | 921.1 |
| sta-tran-tt | 497.4 | 730.3 | 1641 | 2138 | 460 | 470 | 529110 | 540000 | 908.2 | 939.6 |
| regen-divider | 460.1 | 497.8 | 1166 | 1626 | 99 | 110 | 276566 | 290000 |  |  |
| liberty-test | 392.5 | 467.1 | 978 | 1370 | 366 | 370 | 319116 | 330000 | 466.8 | 511.7 |
| cargo test | 338.3 | 145.5 | 2195 | 2533 | 0 |  | 0 |  | 602.9 | 280.4 |
| tran block prbs7 evf_tspc_1 | 255.9 | 195.5 | 142 | 398 | 1 | 1 | 17500 | 18000 | 679.8 | 462.7 |
| orfs rtlpipe evf_tspc_1 | 209.5 | 213.3 | 423 | 633 | 0 |  | 0 |  |  |  |
| orfs allcells evf_tspc_1 | 150.0 | 153.4 | 399 | 549 | 0 |  | 0 |  | 288.7 | 239.0 |
| regen-char | 142.3 | 185.3 | 142 | 284 | 374 | 390 | 349050 | 360000 | 1708.6 | 2200.5 |
| postlayout | 97.6 | 103.5 | 1605 | 1702 | 64 | 66 | 204254 | 210000 | 217.2 | 210.7 |
| drc mixed | 97.2 | 60.8 | 1000 | 1097 | 0 |  | 0 |  | 156.2 | 90.7 |
| drc block allcells | 96.4 | 43.3 | 2533 | 2629 | 0 |  | 0 |  | 228.8 | 88.2 |
| drc block rtlpipe | 80.3 | 76.6 | 754 | 834 | 0 |  | 0 |  |  |  |
| divider-indep-fmax | 73.3 | 106.9 | 2683 | 2756 | 40 | 41 | 180222 | 190000 |  |  |
| orfs prbs15 evf_tspc_1 | 68.3 | 54.8 | 549 | 617 | 0 |  | 0 |  |  |  |
| cargo build | 64.6 | 121.5 | 0 | 65 | 0 |  | 0 |  | 94.9 | 181.4 |
| orfs prbs31 evf_tspc_1 | 63.4 | 64.9 | 617 | 681 | 0 |  | 0 |  |  |  |
| orfs ser8div evf_tspc_1 | 59.4 | 55.7 | 633 | 693 | 0 |  | 0 |  |  |  |
| lvs cases | 51.5 | 46.2 | 1551 | 1603 | 0 |  | 0 |  |  |  |
| dominance | 50.6 | 50.8 | 1449 | 1500 | 294 | 300 | 0 | 0 | 78.3 | 72.9 |
| orfs ser8 evf_tspc_1 | 50.3 | 53.8 | 325 | 375 | 0 |  | 0 |  | 147.1 | 106.8 |
| drc batch cells+arrays | 50.2 | 30.4 | 941 | 991 | 0 |  | 0 |  | 68.0 | 39.8 |
| drc block ser8div | 48.6 | 34.4 | 2630 | 2678 | 0 |  | 0 |  |  |  |
| orfs des8 evf_tspc_1 | 48.1 | 52.0 | 375 | 423 | 0 |  | 0 |  | 152.0 | 110.6 |
| damage drc m1space |  |  |  |  |  |  |  |  | 44.9 | 16.5 |
| orfs prbs7 evf_tspc_1 | 39.8 | 43.8 | 77 | 117 | 0 |  | 0 |  | 61.9 | 69.3 |
| drc block prbs31 | 39.4 | 37.0 | 823 | 862 | 0 |  | 0 |  |  |  |
| drc block ser8 | 38.9 | 37.3 | 700 | 739 | 0 |  | 0 |  | 103.9 | 61.7 |
| drc block prbs15 | 38.9 | 36.6 | 777 | 816 | 0 |  | 0 |  |  |  |
| drc block prbs7 | 38.9 | 37.2 | 682 | 721 | 0 |  | 0 |  | 126.2 | 76.1 |
| regen-retention | 38.6 | 52.1 | 939 | 978 | 170 | 180 | 33267 | 34000 | 143.8 | 141.8 |
| regen-char-pairs | 38.0 | 49.1 | 285 | 322 | 91 | 93 | 75850 | 78000 | 123.7 | 154.5 |
| drc block des8 | 37.0 | 35.2 | 728 | 765 | 0 |  | 0 |  | 93.8 | 57.3 |
| divider-indep-setuphold | 31.7 | 22.7 | 1400 | 1432 | 2 | 2 | 7956 | 8200 |  |  |
| pex block ser8div evf_tspc_1 | 30.3 | 29.7 | 863 | 893 | 0 |  | 0 |  |  |  |
| footprint-cases | 29.0 | 15.6 | 2706 | 2735 | 0 |  | 0 |  |  |  |
| schematic-evf_c2mosxor_2 | 26.6 | 10.8 | 1876 | 1903 | 6 |  | 19274 |  | 47.4 | 19.4 |
| pex block prbs7 evf_tspc_1 | 25.6 | 25.5 | 117 | 142 | 0 |  | 0 |  | 42.5 | 42.4 |
| schematic-evf_c2mosnand_2 | 25.2 | 9.0 | 1829 | 1854 | 6 |  | 19363 |  | 42.1 | 17.7 |
| schematic-evf_c2mosmux_2 | 23.5 | 10.8 | 1787 | 1810 | 6 |  | 19257 |  | 50.6 | 21.6 |
| schematic-evf_c2mosmux_1 | 23.4 | 9.8 | 1763 | 1787 | 6 |  | 19244 |  | 44.8 | 19.3 |
| schematic-evf_c2mosxor_1 | 21.9 | 9.7 | 1854 | 1876 | 6 |  | 19244 |  | 37.0 | 18.2 |
| schematic-evf_c2mos_2 | 21.2 | 8.5 | 1742 | 1763 | 6 |  | 19189 |  | 29.7 | 16.0 |
| schematic-evf_etspcxor_2 | 19.9 | 7.8 | 2036 | 2056 | 13 |  | 19295 |  | 20.7 | 14.0 |
| schematic-evf_c2mosnand_1 | 18.6 | 7.8 | 1810 | 1829 | 6 |  | 19158 |  | 36.3 | 15.9 |
| schematic-evf_tspcmux_1 | 17.7 | 6.5 | 2080 | 2098 | 6 |  | 19296 |  | 19.4 | 11.5 |
| schematic-evf_etspcnand_2 | 17.3 | 7.1 | 2007 | 2024 | 13 |  | 19325 |  | 20.7 | 13.3 |
| schematic-evf_etspcmux_2 | 17.2 | 7.5 | 1974 | 1991 | 13 |  | 19363 |  | 15.1 | 10.5 |
| schematic-evf_tspcmux_2 | 17.2 | 7.5 | 2098 | 2115 | 6 |  | 19337 |  | 20.3 | 11.1 |
| schematic-evf_etspcf_2 | 16.0 | 6.2 | 1943 | 1959 | 13 |  | 19437 |  | 13.8 | 9.3 |
| schematic-evf_etspcnand_1 | 15.2 | 6.1 | 1991 | 2007 | 13 |  | 19249 |  | 12.9 | 8.3 |
| schematic-evf_etspcmux_1 | 15.1 | 6.6 | 1959 | 1974 | 13 |  | 19296 |  | 19.8 | 13.1 |
| divider-indep-ckq-tt | 15.0 | 14.2 | 1370 | 1385 | 5 |  | 27227 |  |  |  |
| schematic-evf_c2mos_1 | 15.0 | 7.5 | 1727 | 1742 | 6 |  | 19163 |  | 20.4 | 13.1 |
| schematic-evf_tspcr_2 | 14.8 | 7.4 | 2144 | 2159 | 13 |  | 19449 |  | 20.3 | 12.9 |
| divider-check | 14.3 | 13.4 | 1151 | 1165 | 2 | 2 | 12828 | 14000 |  |  |
| liberty-arc-check | 14.1 | 13.5 | 1537 | 1551 | 30 | 30 | 34910 | 36000 |  |  |
| pex | 13.8 | 12.7 | 77 | 90 | 0 |  | 0 |  | 21.4 | 20.1 |
| divider-indep-ckq-ss | 13.5 | 14.3 | 1386 | 1399 | 5 |  | 27227 |  |  |  |
| schematic-evf_tspc_2 | 13.5 | 5.3 | 2066 | 2080 | 6 |  | 19257 |  | 12.1 | 8.6 |
| schematic-evf_etspc_1 | 13.4 | 5.2 | 1903 | 1916 | 13 |  | 19214 |  | 24.5 | 10.4 |
| schematic-evf_etspcf_1 | 13.4 | 5.3 | 1929 | 1943 | 13 |  | 19392 |  | 17.0 | 7.5 |
| schematic-evf_etspc_2 | 12.8 | 6.1 | 1917 | 1929 | 13 |  | 19278 |  | 25.5 | 11.0 |
| divider-damage mc-cut evf_tspcdiv45_1 | 12.2 | 6.8 | 2682 | 2694 | 1 |  | 6786 |  |  |  |
| lvs block rtlpipe | 12.0 | 11.8 | 765 | 777 | 0 |  | 0 |  |  |  |
| layout | 11.8 | 22.8 | 65 | 77 | 0 |  | 0 |  | 15.0 | 29.6 |
| schematic-evf_etspcxor_1 | 11.5 | 6.7 | 2024 | 2036 | 13 |  | 19229 |  | 16.2 | 10.4 |
| schematic-evf_tspcnand_2 | 10.9 | 6.2 | 2126 | 2137 | 6 |  | 19403 |  | 16.5 | 11.5 |
| schematic-evf_tspcnand_1 | 10.8 | 5.2 | 2115 | 2126 | 6 |  | 19205 |  | 13.9 | 10.1 |
| schematic-evf_tspc_1 | 10.8 | 4.2 | 2056 | 2066 | 6 |  | 19280 |  | 12.0 | 7.7 |
| schematic-evf_tspcxor_1 | 9.8 | 6.3 | 2177 | 2186 | 6 |  | 19229 |  | 23.5 | 11.8 |
| schematic-evf_tspcs_2 | 9.5 | 4.8 | 2167 | 2177 | 6 |  | 19276 |  | 12.8 | 8.5 |
| schematic-evf_tspcxor_2 | 8.1 | 7.2 | 2187 | 2195 | 6 |  | 19360 |  | 22.7 | 12.4 |
| schematic-evf_tspcs_1 | 7.9 | 4.0 | 2159 | 2167 | 6 |  | 19194 |  | 8.8 | 5.8 |
| lvs block allcells | 7.8 | 7.4 | 746 | 754 | 0 |  | 0 |  | 18.4 | 11.9 |
| divider-damage mc-swap evf_tspcdiv45_1 | 7.4 | 6.4 | 2695 | 2702 | 1 |  | 6627 |  |  |  |
| lvs block prbs31 | 7.4 | 6.9 | 834 | 841 | 0 |  | 0 |  |  |  |
| schematic-evf_tspcr_1 | 7.3 | 6.0 | 2137 | 2144 | 13 |  | 19497 |  | 14.3 | 9.4 |
| lvs block des8 | 7.3 | 6.8 | 739 | 746 | 0 |  | 0 |  | 19.4 | 11.0 |
| lvs block ser8 | 7.1 | 6.6 | 721 | 728 | 0 |  | 0 |  | 19.4 | 10.7 |
| lvs block prbs15 | 7.0 | 6.4 | 816 | 823 | 0 |  | 0 |  |  |  |
| lvs block prbs7 | 7.0 | 6.6 | 693 | 700 | 0 |  | 0 |  | 21.0 | 11.4 |
| orfs planted rtlpipe no-dont-use | 6.9 | 4.3 | 1506 | 1513 | 0 |  | 0 |  |  |  |
| lvs block ser8div | 6.5 | 6.2 | 2661 | 2667 | 0 |  | 0 |  |  |  |
| damage lvs cutnode | 6.3 | 3.4 | 1120 | 1126 | 0 |  | 0 |  | 15.6 | 6.8 |
| damage lvs swapsd0 | 5.2 | 3.3 | 1129 | 1134 | 0 |  | 0 |  | 14.7 | 7.4 |
| tran block ser8div evf_tspc_1 | 4.8 | 4.8 | 2667 | 2672 | 1 | 1 | 5300 | 5500 |  |  |
| lvs evf_tspcr_1 | 3.7 | 3.5 | 925 | 928 | 0 |  | 0 |  | 5.5 | 5.2 |
| lvs evf_tspcnand_2 | 3.7 | 3.4 | 922 | 926 | 0 |  | 0 |  | 6.1 | 6.0 |
| lvs evf_tspcxor_2 | 3.7 | 3.3 | 933 | 937 | 0 |  | 0 |  | 8.3 | 5.9 |
| lvs evf_tspcxor_1 | 3.7 | 3.1 | 932 | 936 | 0 |  | 0 |  | 6.3 | 5.9 |
| lvs evf_tspc_2 | 3.6 | 3.3 | 914 | 917 | 0 |  | 0 |  | 6.4 | 5.0 |
| lvs evf_tspcmux_2 | 3.6 | 3.4 | 919 | 922 | 0 |  | 0 |  | 6.6 | 4.9 |
| lvs evf_etspcnand_1 | 3.6 | 3.4 | 903 | 907 | 0 |  | 0 |  | 6.6 | 5.6 |
| lvs evf_tspcmux_1 | 3.6 | 3.4 | 917 | 921 | 0 |  | 0 |  | 8.8 | 6.2 |
| lvs evf_etspcnand_2 | 3.6 | 3.2 | 904 | 908 | 0 |  | 0 |  | 6.0 | 5.0 |
| lvs evf_c2mosxor_2 | 3.6 | 3.3 | 891 | 894 | 0 |  | 0 |  | 6.4 | 5.4 |
| lvs evf_tspcr_2 | 3.6 | 3.4 | 926 | 930 | 0 |  | 0 |  | 6.1 | 6.0 |
| lvs evf_tspcnand_1 | 3.6 | 3.2 | 921 | 925 | 0 |  | 0 |  | 5.1 | 4.7 |
| footprint-check | 3.6 | 2.5 | 2702 | 2706 | 0 |  | 0 |  |  |  |
| lvs evf_etspcmux_1 | 3.5 | 3.3 | 900 | 903 | 0 |  | 0 |  | 5.9 | 4.7 |
| lvs evf_tspcs_1 | 3.5 | 3.2 | 928 | 932 | 0 |  | 0 |  | 5.9 | 5.5 |
| lvs evf_etspcf_1 | 3.5 | 3.3 | 896 | 900 | 0 |  | 0 |  | 5.3 | 5.2 |
| lvs evf_etspcxor_2 | 3.5 | 3.3 | 908 | 912 | 0 |  | 0 |  | 5.1 | 5.0 |
| lvs evf_inv_1 | 3.4 | 3.1 | 910 | 914 | 0 |  | 0 |  | 6.0 | 5.6 |
| lvs evf_c2mosnand_2 | 3.4 | 3.3 | 884 | 887 | 0 |  | 0 |  | 10.9 | 5.4 |
| lvs evf_etspcf_2 | 3.4 | 3.2 | 898 | 901 | 0 |  | 0 |  | 4.5 | 4.2 |
| lvs evf_etspcmux_2 | 3.4 | 3.1 | 901 | 904 | 0 |  | 0 |  | 6.7 | 5.0 |
| lvs evf_c2mosxor_1 | 3.4 | 3.3 | 887 | 891 | 0 |  | 0 |  | 9.3 | 5.4 |
| lvs evf_c2mosnand_1 | 3.4 | 3.3 | 880 | 884 | 0 |  | 0 |  | 9.0 | 5.7 |
| lvs evf_etspc_2 | 3.4 | 3.0 | 894 | 898 | 0 |  | 0 |  | 4.6 | 4.3 |
| lvs evf_tspcs_2 | 3.4 | 3.2 | 930 | 933 | 0 |  | 0 |  | 6.1 | 6.0 |
| lvs evf_tspc_1 | 3.4 | 3.2 | 912 | 915 | 0 |  | 0 |  | 6.4 | 5.8 |
| lvs evf_c2mosmux_2 | 3.4 | 3.0 | 877 | 880 | 0 |  | 0 |  | 9.8 | 5.2 |
| lvs evf_tspcdiv45_1 | 3.4 | 3.2 | 915 | 919 | 0 |  | 0 |  |  |  |
| lvs evf_etspcxor_1 | 3.4 | 3.3 | 907 | 910 | 0 |  | 0 |  | 4.7 | 4.6 |
| lvs evf_c2mosmux_1 | 3.3 | 3.2 | 874 | 877 | 0 |  | 0 |  | 10.0 | 6.1 |
| lvs evf_etspc_1 | 3.3 | 3.1 | 893 | 896 | 0 |  | 0 |  | 4.6 | 4.6 |
| lvs evf_c2mos_1 | 3.3 | 2.9 | 867 | 870 | 0 |  | 0 |  | 7.5 | 4.9 |
| lvs evf_c2mos_2 | 3.2 | 3.2 | 870 | 874 | 0 |  | 0 |  | 8.1 | 5.2 |
| damage lvs swapdck | 3.1 | 3.0 | 2676 | 2679 | 0 |  | 0 |  | 16.7 | 6.4 |
| damage lvs nocont | 3.1 | 2.8 | 2673 | 2676 | 0 |  | 0 |  | 21.3 | 7.2 |
| sta-tran-damaged-flip | 3.1 | 4.2 | 2655 | 2658 | 4 |  | 5229 |  | 10.2 | 10.2 |
| damage lvs cutvia | 3.0 | 2.8 | 2678 | 2681 | 0 |  | 0 |  | 21.1 | 4.9 |
| rules block rtlpipe | 2.4 | 2.3 | 859 | 861 | 0 |  | 0 |  |  |  |
| damage sim swapsd0 | 2.0 | 2.0 | 2679 | 2681 | 1 |  | 3470 |  | 12.6 | 4.5 |
| damage dominance | 2.0 | 2.0 | 1502 | 1504 | 14 | 15 | 0 | 0 |  |  |
| damage sim cutnode | 1.7 | 1.1 | 1127 | 1129 | 1 |  | 3145 |  | 4.0 | 2.0 |
| sta-tran-damaged-swap | 1.6 | 2.4 | 2652 | 2653 | 4 |  | 4985 |  | 5.6 | 5.6 |
| sta-tran-damaged-table-min | 1.4 | 1.8 | 2660 | 2661 | 3 |  | 3535 |  |  |  |
| sta-tran-damaged-setup | 1.3 | 1.6 | 2653 | 2655 | 1 |  | 704 |  | 55.0 | 55.3 |
| sta-tran-damaged-swap-slew | 1.1 | 1.3 | 2658 | 2659 | 2 |  | 2338 |  |  |  |
| xor evf_c2mosxor_2 | 0.8 | 0.4 | 1103 | 1103 | 0 |  | 0 |  | 0.9 | 0.5 |
| xor evf_tspcdiv45_1 | 0.8 | 0.4 | 1111 | 1112 | 0 |  | 0 |  |  |  |
| xor evf_etspcxor_2 | 0.7 | 0.3 | 1109 | 1110 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_c2mosnand_2 | 0.7 | 0.4 | 1101 | 1102 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_etspcxor_1 | 0.7 | 0.4 | 1108 | 1109 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_etspcnand_2 | 0.7 | 0.3 | 1107 | 1108 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_c2mos_1 | 0.7 | 0.4 | 1097 | 1098 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_c2mosmux_1 | 0.7 | 0.4 | 1099 | 1100 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_tspcmux_2 | 0.7 | 0.4 | 1113 | 1114 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_c2mosmux_2 | 0.7 | 0.4 | 1100 | 1100 | 0 |  | 0 |  | 0.9 | 0.5 |
| xor evf_c2mos_2 | 0.7 | 0.4 | 1098 | 1099 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcxor_1 | 0.7 | 0.4 | 1117 | 1118 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_c2mosnand_1 | 0.7 | 0.3 | 1100 | 1101 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_etspc_1 | 0.6 | 0.3 | 1103 | 1104 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_etspcnand_1 | 0.6 | 0.3 | 1107 | 1107 | 0 |  | 0 |  | 1.1 | 0.4 |
| template | 0.6 | 0.3 | 994 | 995 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_etspc_2 | 0.6 | 0.3 | 1104 | 1105 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspc_1 | 0.6 | 0.3 | 1110 | 1111 | 0 |  | 0 |  | 1.1 | 0.4 |
| xor evf_c2mosxor_1 | 0.6 | 0.4 | 1102 | 1102 | 0 |  | 0 |  | 1.0 | 0.5 |
| xor evf_etspcf_1 | 0.6 | 0.3 | 1105 | 1105 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_etspcf_2 | 0.6 | 0.3 | 1105 | 1106 | 0 |  | 0 |  | 0.9 | 0.3 |
| xor evf_tspcnand_1 | 0.6 | 0.3 | 1114 | 1114 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcr_2 | 0.6 | 0.3 | 1115 | 1116 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_tspcs_2 | 0.6 | 0.3 | 1116 | 1117 | 0 |  | 0 |  | 0.6 | 0.3 |
| xor evf_tspc_2 | 0.6 | 0.3 | 1111 | 1111 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_inv_1 | 0.5 | 0.3 | 1110 | 1110 | 0 |  | 0 |  | 0.6 | 0.3 |
| xor evf_tspcxor_2 | 0.5 | 0.4 | 1118 | 1118 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_tspcs_1 | 0.5 | 0.3 | 1116 | 1116 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcmux_1 | 0.5 | 0.4 | 1112 | 1113 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_tspcr_1 | 0.4 | 0.3 | 1115 | 1115 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_etspcmux_1 | 0.4 | 0.3 | 1106 | 1106 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_etspcmux_2 | 0.3 | 0.3 | 1106 | 1107 | 0 |  | 0 |  | 0.8 | 0.3 |
| xor evf_tspcnand_2 | 0.3 | 0.3 | 1114 | 1114 | 0 |  | 0 |  | 1.1 | 0.4 |
| rules block prbs31 | 0.2 | 0.2 | 861 | 861 | 0 |  | 0 |  |  |  |
| rules block prbs15 | 0.1 | 0.1 | 861 | 861 | 0 |  | 0 |  |  |  |
| rules block ser8div | 0.1 | 0.1 | 861 | 861 | 0 |  | 0 |  |  |  |
| rules block allcells | 0.1 | 0.1 | 859 | 859 | 0 |  | 0 |  | 0.3 | 0.1 |
| rules block ser8 | 0.1 | 0.1 | 858 | 858 | 0 |  | 0 |  | 0.1 | 0.1 |
| rules block prbs7 | 0.0 | 0.0 | 681 | 681 | 0 |  | 0 |  | 0.1 | 0.0 |
| rules block des8 | 0.0 | 0.1 | 858 | 859 | 0 |  | 0 |  | 0.1 | 0.1 |

Sum of the 171 stages: wall 5199 s, CPU 5289 s, 2760 ngspice runs, 3288077 accepted points.
