# make test stage times

Last run: 2026-12-18 21:57 UTC at af1bc0c on 2 cores of 8 (AMD EPYC); wall time 2798 s (46 min); 957 passed, 0 failed.

Stages run in parallel (make -j), so their sums exceed the wall time. Wall and CPU seconds (user + system of every process the stage ran) are reported, never gated: they differ between machines. The gate's budget is a count, the same on every machine: the ngspice runs of a stage and their accepted transient time points, against `[budget.stage]` of spec/evalflop.toml (`make test` fails a stage over either; flow/budget.py). Start and end in seconds since the run began.

Before: the same stages in the run of reports/ci-stages-before.tsv (last stage ended 4576 s after the start; stage wall sum 8727 s, CPU sum 7828 s, 4066 ngspice runs, 3072124 accepted points).

CPU seconds of all the checks (every process of make test): 5522 s, of which 5390 s in the stages below.

| stage | wall s | CPU s | start s | end s | ngspice runs | budget | accepted points | budget | wall s before | CPU s before |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| sta-tran-ss | 520.6 | 803.6 | 2159 | 2680 | 460 | 470 | 572122 | 590000 | 970.8 | 921.1 |
| sta-tran-tt | 493.9 | 737.3 | 1665 | 2159 | 460 | 470 | 529110 | 540000 | 908.2 | 939.6 |
| regen-divider | 441.7 | 493.3 | 1165 | 1606 | 99 | 110 | 276566 | 290000 |  |  |
| liberty-test | 403.6 | 466.2 | 999 | 1402 | 366 | 370 | 319116 | 330000 | 466.8 | 511.7 |
| cargo test | 341.5 | 146.5 | 2200 | 2542 | 0 |  | 0 |  | 602.9 | 280.4 |
| tran block prbs7 evf_tspc_1 | 249.2 | 198.9 | 140 | 390 | 1 | 1 | 17500 | 18000 | 679.8 | 462.7 |
| orfs rtlpipe evf_tspc_1 | 232.2 | 246.0 | 442 | 674 | 0 |  | 0 |  |  |  |
| regen-char | 147.4 | 185.2 | 140 | 288 | 374 | 390 | 349050 | 360000 | 1708.6 | 2200.5 |
| orfs allcells evf_tspc_1 | 147.3 | 147.9 | 416 | 563 | 0 |  | 0 |  | 288.7 | 239.0 |
| drc block allcells | 126.8 | 56.9 | 2542 | 2669 | 0 |  | 0 |  | 228.8 | 88.2 |
| postlayout | 95.0 | 104.8 | 1608 | 1703 | 64 | 66 | 204254 | 210000 | 217.2 | 210.7 |
| orfs ser8 evf_tspc_1 | 87.7 | 91.6 | 328 | 415 | 0 |  | 0 |  | 147.1 | 106.8 |
| drc mixed | 80.2 | 49.4 | 1016 | 1096 | 0 |  | 0 |  | 156.2 | 90.7 |
| drc block rtlpipe | 77.2 | 75.7 | 784 | 861 | 0 |  | 0 |  |  |  |
| divider-indep-fmax | 77.0 | 114.2 | 2721 | 2798 | 40 | 41 | 180222 | 190000 |  |  |
| orfs prbs15 evf_tspc_1 | 76.0 | 55.3 | 563 | 639 | 0 |  | 0 |  |  |  |
| cargo build | 66.3 | 124.3 | 0 | 67 | 0 |  | 0 |  | 94.9 | 181.4 |
| orfs prbs31 evf_tspc_1 | 61.6 | 66.8 | 639 | 701 | 0 |  | 0 |  |  |  |
| orfs ser8div evf_tspc_1 | 55.9 | 55.3 | 674 | 730 | 0 |  | 0 |  |  |  |
| lvs cases | 53.6 | 49.0 | 1597 | 1650 | 0 |  | 0 |  |  |  |
| orfs des8 evf_tspc_1 | 51.5 | 50.9 | 390 | 441 | 0 |  | 0 |  | 152.0 | 110.6 |
| drc block ser8div | 50.5 | 43.3 | 2669 | 2719 | 0 |  | 0 |  |  |  |
| dominance | 49.2 | 49.5 | 1489 | 1538 | 294 | 300 | 0 | 0 | 78.3 | 72.9 |
| damage drc m1space |  |  |  |  |  |  |  |  | 44.9 | 16.5 |
| drc batch cells+arrays | 44.9 | 28.6 | 960 | 1005 | 0 |  | 0 |  | 68.0 | 39.8 |
| drc block prbs7 | 41.7 | 36.5 | 702 | 744 | 0 |  | 0 |  | 126.2 | 76.1 |
| drc block prbs31 | 40.1 | 39.2 | 841 | 882 | 0 |  | 0 |  |  |  |
| regen-retention | 38.3 | 51.4 | 960 | 999 | 170 | 180 | 33267 | 34000 | 143.8 | 141.8 |
| orfs prbs7 evf_tspc_1 | 37.9 | 42.2 | 78 | 116 | 0 |  | 0 |  | 61.9 | 69.3 |
| regen-char-pairs | 37.8 | 49.5 | 288 | 326 | 91 | 93 | 75850 | 78000 | 123.7 | 154.5 |
| divider-indep-setuphold | 36.8 | 23.1 | 1434 | 1471 | 2 | 2 | 7956 | 8200 |  |  |
| drc block prbs15 | 36.8 | 36.1 | 798 | 835 | 0 |  | 0 |  |  |  |
| drc block ser8 | 35.7 | 35.1 | 737 | 773 | 0 |  | 0 |  | 103.9 | 61.7 |
| drc block des8 | 33.2 | 32.6 | 751 | 784 | 0 |  | 0 |  | 93.8 | 57.3 |
| pex block ser8div evf_tspc_1 | 30.6 | 30.1 | 885 | 916 | 0 |  | 0 |  |  |  |
| footprint-cases | 28.3 | 15.4 | 2748 | 2776 | 0 |  | 0 |  |  |  |
| schematic-evf_c2mosmux_2 | 27.1 | 11.1 | 1781 | 1808 | 6 |  | 19257 |  | 50.6 | 21.6 |
| schematic-evf_c2mosxor_2 | 26.7 | 11.0 | 1878 | 1905 | 6 |  | 19274 |  | 47.4 | 19.4 |
| schematic-evf_c2mosxor_1 | 25.8 | 9.8 | 1852 | 1878 | 6 |  | 19244 |  | 37.0 | 18.2 |
| schematic-evf_c2mosmux_1 | 25.1 | 10.1 | 1756 | 1781 | 6 |  | 19244 |  | 44.8 | 19.3 |
| pex block prbs7 evf_tspc_1 | 24.4 | 24.4 | 116 | 140 | 0 |  | 0 |  | 42.5 | 42.4 |
| schematic-evf_c2mosnand_2 | 22.0 | 8.9 | 1830 | 1852 | 6 |  | 19363 |  | 42.1 | 17.7 |
| schematic-evf_c2mosnand_1 | 21.7 | 8.6 | 1808 | 1830 | 6 |  | 19158 |  | 36.3 | 15.9 |
| schematic-evf_etspcmux_2 | 18.4 | 7.6 | 1979 | 1998 | 13 |  | 19363 |  | 15.1 | 10.5 |
| schematic-evf_c2mos_2 | 18.1 | 8.8 | 1738 | 1756 | 6 |  | 19189 |  | 29.7 | 16.0 |
| schematic-evf_etspcmux_1 | 18.0 | 6.6 | 1961 | 1979 | 13 |  | 19296 |  | 19.8 | 13.1 |
| schematic-evf_tspcmux_2 | 17.6 | 7.4 | 2101 | 2119 | 6 |  | 19337 |  | 20.3 | 11.1 |
| liberty-arc-check | 17.3 | 13.8 | 1579 | 1596 | 30 | 30 | 34910 | 36000 |  |  |
| schematic-evf_etspcxor_2 | 17.3 | 7.8 | 2041 | 2058 | 13 |  | 19295 |  | 20.7 | 14.0 |
| schematic-evf_tspcmux_1 | 16.9 | 6.5 | 2084 | 2101 | 6 |  | 19296 |  | 19.4 | 11.5 |
| schematic-evf_etspcf_2 | 16.4 | 6.2 | 1945 | 1961 | 13 |  | 19437 |  | 13.8 | 9.3 |
| schematic-evf_etspcnand_2 | 16.1 | 7.0 | 2011 | 2027 | 13 |  | 19325 |  | 20.7 | 13.3 |
| divider-indep-ckq-ss | 15.4 | 14.1 | 1417 | 1433 | 5 |  | 27227 |  |  |  |
| schematic-evf_etspc_2 | 15.1 | 6.2 | 1917 | 1932 | 13 |  | 19278 |  | 25.5 | 11.0 |
| schematic-evf_tspc_2 | 14.6 | 5.2 | 2070 | 2084 | 6 |  | 19257 |  | 12.1 | 8.6 |
| divider-indep-ckq-tt | 14.4 | 13.9 | 1402 | 1417 | 5 |  | 27227 |  |  |  |
| divider-check | 13.6 | 13.2 | 1150 | 1164 | 2 | 2 | 12828 | 14000 |  |  |
| schematic-evf_etspcxor_1 | 13.6 | 6.7 | 2027 | 2041 | 13 |  | 19229 |  | 16.2 | 10.4 |
| pex | 13.6 | 12.8 | 78 | 92 | 0 |  | 0 |  | 21.4 | 20.1 |
| schematic-evf_etspcnand_1 | 13.5 | 6.0 | 1998 | 2011 | 13 |  | 19249 |  | 12.9 | 8.3 |
| schematic-evf_tspcr_1 | 12.8 | 6.1 | 2144 | 2157 | 13 |  | 19497 |  | 14.3 | 9.4 |
| schematic-evf_tspcnand_1 | 12.7 | 5.3 | 2119 | 2132 | 6 |  | 19205 |  | 13.9 | 10.1 |
| divider-damage mc-swap evf_tspcdiv45_1 | 12.6 | 7.2 | 2729 | 2742 | 1 |  | 6627 |  |  |  |
| schematic-evf_etspcf_1 | 12.5 | 5.3 | 1932 | 1945 | 13 |  | 19392 |  | 17.0 | 7.5 |
| schematic-evf_tspcnand_2 | 12.3 | 6.2 | 2132 | 2144 | 6 |  | 19403 |  | 16.5 | 11.5 |
| schematic-evf_etspc_1 | 12.1 | 5.3 | 1905 | 1917 | 13 |  | 19214 |  | 24.5 | 10.4 |
| lvs block rtlpipe | 11.4 | 11.1 | 786 | 798 | 0 |  | 0 |  |  |  |
| schematic-evf_tspcxor_1 | 11.3 | 6.2 | 2181 | 2192 | 6 |  | 19229 |  | 23.5 | 11.8 |
| schematic-evf_tspc_1 | 11.3 | 4.2 | 2058 | 2070 | 6 |  | 19280 |  | 12.0 | 7.7 |
| layout | 11.2 | 22.0 | 67 | 78 | 0 |  | 0 |  | 15.0 | 29.6 |
| divider-damage mc-cut evf_tspcdiv45_1 | 10.8 | 7.0 | 2718 | 2729 | 1 |  | 6786 |  |  |  |
| schematic-evf_c2mos_1 | 10.0 | 7.8 | 1727 | 1737 | 6 |  | 19163 |  | 20.4 | 13.1 |
| schematic-evf_tspcs_2 | 8.7 | 4.8 | 2172 | 2180 | 6 |  | 19276 |  | 12.8 | 8.5 |
| schematic-evf_tspcxor_2 | 8.6 | 7.2 | 2192 | 2200 | 6 |  | 19360 |  | 22.7 | 12.4 |
| orfs planted rtlpipe no-dont-use | 7.7 | 4.0 | 1545 | 1552 | 0 |  | 0 |  |  |  |
| lvs block ser8div | 7.7 | 7.6 | 2691 | 2699 | 0 |  | 0 |  |  |  |
| schematic-evf_tspcs_1 | 7.6 | 3.8 | 2164 | 2172 | 6 |  | 19194 |  | 8.8 | 5.8 |
| lvs block allcells | 7.3 | 7.2 | 779 | 786 | 0 |  | 0 |  | 18.4 | 11.9 |
| schematic-evf_tspcr_2 | 7.0 | 7.0 | 2157 | 2164 | 13 |  | 19449 |  | 20.3 | 12.9 |
| lvs block prbs31 | 6.9 | 6.8 | 861 | 868 | 0 |  | 0 |  |  |  |
| lvs block ser8 | 6.8 | 6.7 | 744 | 751 | 0 |  | 0 |  | 19.4 | 10.7 |
| lvs block prbs15 | 6.8 | 6.4 | 835 | 841 | 0 |  | 0 |  |  |  |
| lvs block prbs7 | 6.8 | 6.6 | 730 | 737 | 0 |  | 0 |  | 21.0 | 11.4 |
| lvs block des8 | 6.5 | 6.2 | 773 | 779 | 0 |  | 0 |  | 19.4 | 11.0 |
| damage lvs swapsd0 | 5.8 | 3.2 | 1128 | 1134 | 0 |  | 0 |  | 14.7 | 7.4 |
| damage lvs cutnode | 5.4 | 3.2 | 1120 | 1125 | 0 |  | 0 |  | 15.6 | 6.8 |
| footprint-check | 5.4 | 2.8 | 2742 | 2748 | 0 |  | 0 |  |  |  |
| tran block ser8div evf_tspc_1 | 5.4 | 5.3 | 2699 | 2704 | 1 | 1 | 5300 | 5500 |  |  |
| lvs evf_tspc_1 | 3.8 | 3.5 | 933 | 937 | 0 |  | 0 |  | 6.4 | 5.8 |
| sta-tran-damaged-flip | 3.7 | 4.7 | 2684 | 2688 | 4 |  | 5229 |  | 10.2 | 10.2 |
| lvs evf_tspcxor_1 | 3.6 | 3.0 | 953 | 956 | 0 |  | 0 |  | 6.3 | 5.9 |
| damage lvs nocont | 3.6 | 3.3 | 2705 | 2708 | 0 |  | 0 |  | 21.3 | 7.2 |
| lvs evf_tspcdiv45_1 | 3.5 | 3.1 | 937 | 940 | 0 |  | 0 |  |  |  |
| lvs evf_c2mosmux_2 | 3.5 | 3.2 | 899 | 903 | 0 |  | 0 |  | 9.8 | 5.2 |
| lvs evf_etspcmux_1 | 3.5 | 3.2 | 922 | 926 | 0 |  | 0 |  | 5.9 | 4.7 |
| lvs evf_etspcxor_2 | 3.5 | 3.3 | 930 | 933 | 0 |  | 0 |  | 5.1 | 5.0 |
| damage lvs swapdck | 3.5 | 3.3 | 2708 | 2712 | 0 |  | 0 |  | 16.7 | 6.4 |
| lvs evf_etspcxor_1 | 3.5 | 3.3 | 929 | 933 | 0 |  | 0 |  | 4.7 | 4.6 |
| lvs evf_tspcnand_2 | 3.4 | 3.2 | 944 | 947 | 0 |  | 0 |  | 6.1 | 6.0 |
| lvs evf_c2mosxor_1 | 3.4 | 3.1 | 909 | 913 | 0 |  | 0 |  | 9.3 | 5.4 |
| lvs evf_tspc_2 | 3.4 | 3.3 | 936 | 939 | 0 |  | 0 |  | 6.4 | 5.0 |
| lvs evf_tspcnand_1 | 3.4 | 3.3 | 943 | 946 | 0 |  | 0 |  | 5.1 | 4.7 |
| lvs evf_inv_1 | 3.4 | 3.1 | 933 | 936 | 0 |  | 0 |  | 6.0 | 5.6 |
| lvs evf_c2mosxor_2 | 3.4 | 3.3 | 913 | 916 | 0 |  | 0 |  | 6.4 | 5.4 |
| lvs evf_etspcnand_2 | 3.4 | 3.2 | 926 | 930 | 0 |  | 0 |  | 6.0 | 5.0 |
| lvs evf_tspcmux_2 | 3.4 | 3.1 | 941 | 944 | 0 |  | 0 |  | 6.6 | 4.9 |
| lvs evf_tspcs_2 | 3.4 | 3.2 | 951 | 954 | 0 |  | 0 |  | 6.1 | 6.0 |
| lvs evf_tspcmux_1 | 3.4 | 3.2 | 939 | 943 | 0 |  | 0 |  | 8.8 | 6.2 |
| lvs evf_c2mosnand_1 | 3.3 | 3.2 | 903 | 906 | 0 |  | 0 |  | 9.0 | 5.7 |
| lvs evf_c2mosnand_2 | 3.3 | 3.2 | 906 | 909 | 0 |  | 0 |  | 10.9 | 5.4 |
| lvs evf_c2mos_2 | 3.3 | 3.2 | 893 | 896 | 0 |  | 0 |  | 8.1 | 5.2 |
| lvs evf_etspc_2 | 3.3 | 3.1 | 916 | 920 | 0 |  | 0 |  | 4.6 | 4.3 |
| lvs evf_tspcxor_2 | 3.3 | 3.1 | 954 | 957 | 0 |  | 0 |  | 8.3 | 5.9 |
| lvs evf_c2mos_1 | 3.3 | 3.2 | 889 | 893 | 0 |  | 0 |  | 7.5 | 4.9 |
| lvs evf_tspcr_2 | 3.3 | 3.2 | 947 | 951 | 0 |  | 0 |  | 6.1 | 6.0 |
| lvs evf_c2mosmux_1 | 3.3 | 3.2 | 896 | 899 | 0 |  | 0 |  | 10.0 | 6.1 |
| lvs evf_etspcmux_2 | 3.3 | 3.0 | 923 | 926 | 0 |  | 0 |  | 6.7 | 5.0 |
| lvs evf_etspc_1 | 3.3 | 3.1 | 916 | 919 | 0 |  | 0 |  | 4.6 | 4.6 |
| lvs evf_etspcf_2 | 3.2 | 3.0 | 920 | 923 | 0 |  | 0 |  | 4.5 | 4.2 |
| lvs evf_tspcs_1 | 3.2 | 3.0 | 950 | 953 | 0 |  | 0 |  | 5.9 | 5.5 |
| lvs evf_tspcr_1 | 3.2 | 3.1 | 946 | 950 | 0 |  | 0 |  | 5.5 | 5.2 |
| lvs evf_etspcf_1 | 3.2 | 3.1 | 919 | 922 | 0 |  | 0 |  | 5.3 | 5.2 |
| damage lvs cutvia | 3.1 | 2.9 | 2712 | 2715 | 0 |  | 0 |  | 21.1 | 4.9 |
| lvs evf_etspcnand_1 | 3.1 | 2.9 | 926 | 929 | 0 |  | 0 |  | 6.6 | 5.6 |
| rules block rtlpipe | 2.3 | 2.2 | 882 | 884 | 0 |  | 0 |  |  |  |
| damage sim swapsd0 | 2.1 | 2.0 | 2715 | 2717 | 1 |  | 3470 |  | 12.6 | 4.5 |
| damage dominance | 2.0 | 2.0 | 1541 | 1543 | 14 | 15 | 0 | 0 |  |  |
| damage sim cutnode | 1.9 | 1.1 | 1126 | 1128 | 1 |  | 3145 |  | 4.0 | 2.0 |
| sta-tran-damaged-swap | 1.9 | 2.5 | 2680 | 2682 | 4 |  | 4985 |  | 5.6 | 5.6 |
| sta-tran-damaged-table-min | 1.7 | 2.0 | 2689 | 2691 | 3 |  | 3535 |  |  |  |
| sta-tran-damaged-setup | 1.5 | 1.7 | 2682 | 2684 | 1 |  | 704 |  | 55.0 | 55.3 |
| sta-tran-damaged-swap-slew | 1.2 | 1.5 | 2688 | 2689 | 2 |  | 2338 |  |  |  |
| xor evf_c2mosmux_2 | 0.8 | 0.4 | 1098 | 1099 | 0 |  | 0 |  | 0.9 | 0.5 |
| xor evf_c2mosxor_2 | 0.8 | 0.4 | 1101 | 1102 | 0 |  | 0 |  | 0.9 | 0.5 |
| xor evf_tspcdiv45_1 | 0.8 | 0.4 | 1111 | 1112 | 0 |  | 0 |  |  |  |
| xor evf_c2mosmux_1 | 0.8 | 0.4 | 1097 | 1098 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_c2mosnand_2 | 0.7 | 0.4 | 1100 | 1100 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_tspcmux_1 | 0.7 | 0.4 | 1112 | 1112 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_etspcmux_1 | 0.7 | 0.3 | 1105 | 1105 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_c2mos_2 | 0.7 | 0.4 | 1097 | 1097 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_etspcxor_1 | 0.7 | 0.3 | 1107 | 1108 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_tspcxor_1 | 0.7 | 0.3 | 1117 | 1117 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_c2mosnand_1 | 0.7 | 0.4 | 1099 | 1100 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcmux_2 | 0.7 | 0.4 | 1112 | 1113 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_tspcxor_2 | 0.7 | 0.3 | 1117 | 1118 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_etspcmux_2 | 0.7 | 0.3 | 1105 | 1106 | 0 |  | 0 |  | 0.8 | 0.3 |
| xor evf_c2mos_1 | 0.7 | 0.3 | 1096 | 1097 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_etspcxor_2 | 0.7 | 0.3 | 1108 | 1109 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_c2mosxor_1 | 0.7 | 0.4 | 1100 | 1101 | 0 |  | 0 |  | 1.0 | 0.5 |
| xor evf_tspcs_2 | 0.6 | 0.3 | 1116 | 1117 | 0 |  | 0 |  | 0.6 | 0.3 |
| xor evf_tspcnand_2 | 0.6 | 0.3 | 1113 | 1114 | 0 |  | 0 |  | 1.1 | 0.4 |
| xor evf_tspcr_1 | 0.6 | 0.3 | 1114 | 1115 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_tspc_1 | 0.6 | 0.3 | 1109 | 1110 | 0 |  | 0 |  | 1.1 | 0.4 |
| xor evf_etspcf_1 | 0.6 | 0.3 | 1103 | 1104 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_tspc_2 | 0.6 | 0.3 | 1110 | 1111 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_etspc_1 | 0.6 | 0.3 | 1102 | 1103 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_etspcnand_1 | 0.6 | 0.3 | 1106 | 1107 | 0 |  | 0 |  | 1.1 | 0.4 |
| template | 0.6 | 0.3 | 1008 | 1009 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_etspcnand_2 | 0.6 | 0.3 | 1107 | 1107 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_etspc_2 | 0.6 | 0.3 | 1103 | 1103 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcr_2 | 0.6 | 0.3 | 1115 | 1115 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_etspcf_2 | 0.6 | 0.3 | 1104 | 1105 | 0 |  | 0 |  | 0.9 | 0.3 |
| xor evf_tspcs_1 | 0.6 | 0.3 | 1115 | 1116 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_inv_1 | 0.5 | 0.3 | 1109 | 1109 | 0 |  | 0 |  | 0.6 | 0.3 |
| xor evf_tspcnand_1 | 0.3 | 0.3 | 1113 | 1113 | 0 |  | 0 |  | 0.8 | 0.4 |
| rules block prbs31 | 0.2 | 0.2 | 884 | 884 | 0 |  | 0 |  |  |  |
| rules block allcells | 0.1 | 0.1 | 882 | 882 | 0 |  | 0 |  | 0.3 | 0.1 |
| rules block prbs15 | 0.1 | 0.1 | 884 | 884 | 0 |  | 0 |  |  |  |
| rules block ser8div | 0.1 | 0.1 | 884 | 884 | 0 |  | 0 |  |  |  |
| rules block ser8 | 0.1 | 0.1 | 882 | 882 | 0 |  | 0 |  | 0.1 | 0.1 |
| rules block prbs7 | 0.0 | 0.0 | 701 | 701 | 0 |  | 0 |  | 0.1 | 0.0 |
| rules block des8 | 0.0 | 0.0 | 882 | 882 | 0 |  | 0 |  | 0.1 | 0.1 |

Sum of the 171 stages: wall 5280 s, CPU 5390 s, 2760 ngspice runs, 3288077 accepted points.
