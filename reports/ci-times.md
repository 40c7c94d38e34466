# make test stage times

Last run: 2026-12-18 15:06 UTC at 7e14721 on 2 cores of 8 (AMD EPYC); wall time 2791 s (46 min); 859 passed, 0 failed.

Stages run in parallel (make -j), so their sums exceed the wall time. Wall and CPU seconds (user + system of every process the stage ran) are reported, never gated: they differ between machines. The gate's budget is a count, the same on every machine: the ngspice runs of a stage and their accepted transient time points, against `[budget.stage]` of spec/evalflop.toml (`make test` fails a stage over either; flow/budget.py). Start and end in seconds since the run began.

Before: the same stages in the run of reports/ci-stages-before.tsv (last stage ended 4576 s after the start; stage wall sum 8727 s, CPU sum 7828 s, 4066 ngspice runs, 3072124 accepted points).

CPU seconds of all the checks (every process of make test): 5506 s, of which 5389 s in the stages below.

| stage | wall s | CPU s | start s | end s | ngspice runs | budget | accepted points | budget | wall s before | CPU s before |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| sta-tran-ss | 512.9 | 798.9 | 2169 | 2682 | 460 | 470 | 572122 | 590000 | 970.8 | 921.1 |
| sta-tran-tt | 492.7 | 749.4 | 1676 | 2169 | 460 | 470 | 529110 | 540000 | 908.2 | 939.6 |
| regen-divider | 465.3 | 502.8 | 1194 | 1659 | 99 | 110 | 276566 | 290000 |  |  |
| liberty-test | 404.8 | 463.1 | 986 | 1391 | 366 | 370 | 319116 | 330000 | 466.8 | 511.7 |
| cargo test | 346.1 | 149.6 | 2175 | 2521 | 0 |  | 0 |  | 602.9 | 280.4 |
| tran block prbs7 evf_tspc_1 | 262.4 | 209.9 | 143 | 405 | 1 | 1 | 17500 | 18000 | 679.8 | 462.7 |
| orfs rtlpipe evf_tspc_1 | 200.1 | 212.8 | 465 | 665 | 0 |  | 0 |  |  |  |
| regen-char | 145.7 | 185.0 | 143 | 289 | 374 | 390 | 349050 | 360000 | 1708.6 | 2200.5 |
| orfs allcells evf_tspc_1 | 132.5 | 150.9 | 406 | 538 | 0 |  | 0 |  | 288.7 | 239.0 |
| drc block allcells | 117.6 | 51.4 | 2521 | 2639 | 0 |  | 0 |  | 228.8 | 88.2 |
| postlayout | 99.3 | 106.0 | 1576 | 1675 | 64 | 66 | 204254 | 210000 | 217.2 | 210.7 |
| drc mixed | 94.0 | 60.6 | 1037 | 1131 | 0 |  | 0 |  | 156.2 | 90.7 |
| drc block rtlpipe | 86.0 | 84.5 | 779 | 865 | 0 |  | 0 |  |  |  |
| orfs prbs15 evf_tspc_1 | 85.5 | 61.9 | 538 | 624 | 0 |  | 0 |  |  |  |
| orfs ser8 evf_tspc_1 | 72.9 | 72.7 | 329 | 402 | 0 |  | 0 |  | 147.1 | 106.8 |
| divider-indep-fmax | 70.8 | 108.1 | 2720 | 2790 | 40 | 41 | 180222 | 190000 |  |  |
| drc block ser8div | 69.4 | 43.3 | 2639 | 2708 | 0 |  | 0 |  |  |  |
| orfs prbs31 evf_tspc_1 | 68.6 | 73.2 | 624 | 693 | 0 |  | 0 |  |  |  |
| cargo build | 65.8 | 126.4 | 0 | 66 | 0 |  | 0 |  | 94.9 | 181.4 |
| orfs des8 evf_tspc_1 | 62.8 | 53.2 | 402 | 465 | 0 |  | 0 |  | 152.0 | 110.6 |
| orfs ser8div evf_tspc_1 | 56.4 | 55.6 | 666 | 722 | 0 |  | 0 |  |  |  |
| regen-retention | 52.0 | 52.3 | 982 | 1034 | 170 | 180 | 33267 | 34000 | 143.8 | 141.8 |
| dominance | 49.6 | 50.3 | 1470 | 1520 | 294 | 300 | 0 | 0 | 78.3 | 72.9 |
| drc block prbs31 | 46.3 | 45.1 | 839 | 885 | 0 |  | 0 |  |  |  |
| drc block prbs7 | 42.4 | 37.6 | 694 | 737 | 0 |  | 0 |  | 126.2 | 76.1 |
| drc block prbs15 | 40.5 | 39.9 | 791 | 832 | 0 |  | 0 |  |  |  |
| orfs prbs7 evf_tspc_1 | 39.9 | 44.4 | 77 | 117 | 0 |  | 0 |  | 61.9 | 69.3 |
| regen-char-pairs | 38.4 | 50.4 | 289 | 327 | 91 | 93 | 75850 | 78000 | 123.7 | 154.5 |
| drc block ser8 | 36.4 | 35.8 | 729 | 765 | 0 |  | 0 |  | 103.9 | 61.7 |
| drc block des8 | 35.0 | 34.3 | 744 | 779 | 0 |  | 0 |  | 93.8 | 57.3 |
| pex block ser8div evf_tspc_1 | 34.8 | 34.4 | 891 | 926 | 0 |  | 0 |  |  |  |
| divider-indep-setuphold | 34.7 | 23.1 | 1424 | 1459 | 2 | 2 | 7956 | 8200 |  |  |
| drc batch cells+arrays | 32.0 | 31.3 | 898 | 930 | 0 |  | 0 |  | 68.0 | 39.8 |
| footprint-cases | 30.6 | 17.3 | 2741 | 2772 | 0 |  | 0 |  |  |  |
| pex block prbs7 evf_tspc_1 | 25.6 | 25.5 | 117 | 143 | 0 |  | 0 |  | 42.5 | 42.4 |
| schematic-evf_c2mosxor_2 | 24.6 | 11.2 | 1828 | 1853 | 6 |  | 19274 |  | 47.4 | 19.4 |
| schematic-evf_c2mosnand_2 | 24.0 | 9.0 | 1780 | 1804 | 6 |  | 19363 |  | 42.1 | 17.7 |
| schematic-evf_c2mosxor_1 | 24.0 | 9.9 | 1804 | 1828 | 6 |  | 19244 |  | 37.0 | 18.2 |
| schematic-evf_c2mosmux_2 | 21.3 | 10.9 | 1744 | 1765 | 6 |  | 19257 |  | 50.6 | 21.6 |
| schematic-evf_etspcmux_2 | 20.5 | 7.9 | 1931 | 1951 | 13 |  | 19363 |  | 15.1 | 10.5 |
| schematic-evf_etspcxor_2 | 18.6 | 7.9 | 1999 | 2018 | 13 |  | 19295 |  | 20.7 | 14.0 |
| schematic-evf_etspcmux_1 | 18.2 | 7.0 | 1912 | 1931 | 13 |  | 19296 |  | 19.8 | 13.1 |
| schematic-evf_etspcxor_1 | 17.7 | 6.9 | 1981 | 1999 | 13 |  | 19229 |  | 16.2 | 10.4 |
| divider-indep-ckq-tt | 17.6 | 14.1 | 1391 | 1409 | 5 |  | 27227 |  |  |  |
| schematic-evf_etspcf_2 | 17.2 | 6.3 | 1895 | 1912 | 13 |  | 19437 |  | 13.8 | 9.3 |
| schematic-evf_c2mos_2 | 17.2 | 8.6 | 1713 | 1730 | 6 |  | 19189 |  | 29.7 | 16.0 |
| schematic-evf_tspcmux_1 | 17.1 | 6.5 | 2041 | 2058 | 6 |  | 19296 |  | 19.4 | 11.5 |
| schematic-evf_tspcr_2 | 16.9 | 7.1 | 2119 | 2136 | 13 |  | 19449 |  | 20.3 | 12.9 |
| schematic-evf_etspcnand_2 | 16.3 | 7.2 | 1965 | 1981 | 13 |  | 19325 |  | 20.7 | 13.3 |
| schematic-evf_tspcmux_2 | 16.0 | 7.4 | 2058 | 2074 | 6 |  | 19337 |  | 20.3 | 11.1 |
| schematic-evf_tspcnand_2 | 15.7 | 6.4 | 2089 | 2105 | 6 |  | 19403 |  | 16.5 | 11.5 |
| schematic-evf_etspc_2 | 15.6 | 6.3 | 1867 | 1883 | 13 |  | 19278 |  | 25.5 | 11.0 |
| schematic-evf_tspcnand_1 | 15.0 | 5.4 | 2074 | 2089 | 6 |  | 19205 |  | 13.9 | 10.1 |
| schematic-evf_c2mosnand_1 | 14.7 | 8.1 | 1766 | 1780 | 6 |  | 19158 |  | 36.3 | 15.9 |
| liberty-arc-check | 14.1 | 13.6 | 1562 | 1576 | 30 | 30 | 34910 | 36000 |  |  |
| pex | 14.1 | 13.0 | 77 | 91 | 0 |  | 0 |  | 21.4 | 20.1 |
| schematic-evf_etspc_1 | 14.1 | 5.6 | 1853 | 1867 | 13 |  | 19214 |  | 24.5 | 10.4 |
| schematic-evf_c2mosmux_1 | 14.0 | 9.7 | 1730 | 1744 | 6 |  | 19244 |  | 44.8 | 19.3 |
| schematic-evf_tspcr_1 | 13.8 | 6.0 | 2105 | 2119 | 13 |  | 19497 |  | 14.3 | 9.4 |
| divider-check | 13.8 | 12.9 | 1180 | 1193 | 2 | 2 | 12828 | 14000 |  |  |
| divider-indep-ckq-ss | 13.7 | 14.1 | 1409 | 1423 | 5 |  | 27227 |  |  |  |
| schematic-evf_etspcnand_1 | 13.5 | 6.4 | 1951 | 1965 | 13 |  | 19249 |  | 12.9 | 8.3 |
| schematic-evf_tspc_2 | 13.3 | 5.2 | 2028 | 2041 | 6 |  | 19257 |  | 12.1 | 8.6 |
| schematic-evf_c2mos_1 | 12.4 | 7.7 | 1700 | 1713 | 6 |  | 19163 |  | 20.4 | 13.1 |
| schematic-evf_tspcs_2 | 12.2 | 5.1 | 2146 | 2158 | 6 |  | 19276 |  | 12.8 | 8.5 |
| schematic-evf_etspcf_1 | 12.1 | 5.5 | 1883 | 1895 | 13 |  | 19392 |  | 17.0 | 7.5 |
| divider-damage mc-cut evf_tspcdiv45_1 | 12.0 | 6.9 | 2718 | 2730 | 1 |  | 6786 |  |  |  |
| lvs block rtlpipe | 11.6 | 11.3 | 780 | 791 | 0 |  | 0 |  |  |  |
| layout | 11.2 | 21.6 | 66 | 77 | 0 |  | 0 |  | 15.0 | 29.6 |
| schematic-evf_tspcs_1 | 9.8 | 3.8 | 2136 | 2146 | 6 |  | 19194 |  | 8.8 | 5.8 |
| damage drc m1space | 9.7 | 9.2 | 2705 | 2715 | 0 |  | 0 |  | 44.9 | 16.5 |
| schematic-evf_tspc_1 | 9.7 | 4.2 | 2018 | 2027 | 6 |  | 19280 |  | 12.0 | 7.7 |
| schematic-evf_tspcxor_1 | 9.3 | 6.3 | 2158 | 2167 | 6 |  | 19229 |  | 23.5 | 11.8 |
| orfs planted rtlpipe no-dont-use | 8.1 | 4.5 | 1527 | 1535 | 0 |  | 0 |  |  |  |
| schematic-evf_tspcxor_2 | 7.9 | 7.3 | 2167 | 2175 | 6 |  | 19360 |  | 22.7 | 12.4 |
| lvs block prbs31 | 7.9 | 7.7 | 865 | 872 | 0 |  | 0 |  |  |  |
| lvs block allcells | 7.4 | 7.1 | 772 | 780 | 0 |  | 0 |  | 18.4 | 11.9 |
| divider-damage mc-swap evf_tspcdiv45_1 | 7.4 | 6.4 | 2731 | 2738 | 1 |  | 6627 |  |  |  |
| lvs block prbs15 | 7.3 | 7.1 | 832 | 839 | 0 |  | 0 |  |  |  |
| lvs block ser8div | 7.1 | 7.0 | 2693 | 2700 | 0 |  | 0 |  |  |  |
| lvs block des8 | 6.9 | 6.7 | 765 | 772 | 0 |  | 0 |  | 19.4 | 11.0 |
| lvs block ser8 | 6.8 | 6.6 | 737 | 744 | 0 |  | 0 |  | 19.4 | 10.7 |
| damage lvs swapsd0 | 6.7 | 3.6 | 1156 | 1163 | 0 |  | 0 |  | 14.7 | 7.4 |
| lvs block prbs7 | 6.6 | 6.4 | 722 | 729 | 0 |  | 0 |  | 21.0 | 11.4 |
| damage lvs cutnode | 5.8 | 3.1 | 1147 | 1153 | 0 |  | 0 |  | 15.6 | 6.8 |
| tran block ser8div evf_tspc_1 | 4.9 | 4.8 | 2700 | 2705 | 1 | 1 | 5300 | 5500 |  |  |
| lvs evf_tspcxor_2 | 4.7 | 3.4 | 982 | 986 | 0 |  | 0 |  | 8.3 | 5.9 |
| lvs evf_etspcxor_2 | 4.0 | 3.9 | 957 | 961 | 0 |  | 0 |  | 5.1 | 5.0 |
| lvs evf_etspc_2 | 3.9 | 3.8 | 943 | 947 | 0 |  | 0 |  | 4.6 | 4.3 |
| lvs evf_etspcmux_2 | 3.7 | 3.6 | 950 | 954 | 0 |  | 0 |  | 6.7 | 5.0 |
| lvs evf_etspcnand_2 | 3.7 | 3.6 | 954 | 957 | 0 |  | 0 |  | 6.0 | 5.0 |
| lvs evf_tspcmux_1 | 3.6 | 3.4 | 965 | 968 | 0 |  | 0 |  | 8.8 | 6.2 |
| lvs evf_inv_1 | 3.6 | 3.6 | 957 | 961 | 0 |  | 0 |  | 6.0 | 5.6 |
| lvs evf_tspc_1 | 3.6 | 3.6 | 961 | 964 | 0 |  | 0 |  | 6.4 | 5.8 |
| lvs evf_tspcdiv45_1 | 3.6 | 3.6 | 965 | 968 | 0 |  | 0 |  |  |  |
| lvs evf_tspcnand_1 | 3.6 | 3.5 | 968 | 972 | 0 |  | 0 |  | 5.1 | 4.7 |
| lvs evf_c2mosmux_1 | 3.5 | 3.4 | 930 | 933 | 0 |  | 0 |  | 10.0 | 6.1 |
| lvs evf_etspcf_2 | 3.5 | 3.3 | 947 | 950 | 0 |  | 0 |  | 4.5 | 4.2 |
| sta-tran-damaged-flip | 3.5 | 4.6 | 2686 | 2690 | 4 |  | 5229 |  | 10.2 | 10.2 |
| lvs evf_etspcxor_1 | 3.5 | 3.5 | 954 | 957 | 0 |  | 0 |  | 4.7 | 4.6 |
| lvs evf_etspcf_1 | 3.5 | 3.5 | 943 | 947 | 0 |  | 0 |  | 5.3 | 5.2 |
| lvs evf_tspcmux_2 | 3.5 | 3.4 | 968 | 972 | 0 |  | 0 |  | 6.6 | 4.9 |
| lvs evf_tspcnand_2 | 3.4 | 3.4 | 972 | 975 | 0 |  | 0 |  | 6.1 | 6.0 |
| lvs evf_c2mosxor_2 | 3.4 | 3.4 | 939 | 943 | 0 |  | 0 |  | 6.4 | 5.4 |
| lvs evf_c2mos_2 | 3.4 | 3.2 | 929 | 933 | 0 |  | 0 |  | 8.1 | 5.2 |
| lvs evf_etspcmux_1 | 3.4 | 3.2 | 947 | 950 | 0 |  | 0 |  | 5.9 | 4.7 |
| lvs evf_tspcr_1 | 3.4 | 3.4 | 972 | 975 | 0 |  | 0 |  | 5.5 | 5.2 |
| lvs evf_c2mosmux_2 | 3.4 | 3.4 | 933 | 936 | 0 |  | 0 |  | 9.8 | 5.2 |
| lvs evf_tspcs_2 | 3.4 | 3.2 | 978 | 982 | 0 |  | 0 |  | 6.1 | 6.0 |
| lvs evf_etspc_1 | 3.4 | 3.4 | 940 | 943 | 0 |  | 0 |  | 4.6 | 4.6 |
| lvs evf_tspc_2 | 3.3 | 3.1 | 961 | 965 | 0 |  | 0 |  | 6.4 | 5.0 |
| lvs evf_c2mosnand_2 | 3.3 | 3.1 | 936 | 939 | 0 |  | 0 |  | 10.9 | 5.4 |
| lvs evf_c2mos_1 | 3.3 | 3.2 | 926 | 929 | 0 |  | 0 |  | 7.5 | 4.9 |
| lvs evf_c2mosxor_1 | 3.3 | 3.2 | 936 | 940 | 0 |  | 0 |  | 9.3 | 5.4 |
| lvs evf_etspcnand_1 | 3.3 | 3.1 | 950 | 953 | 0 |  | 0 |  | 6.6 | 5.6 |
| lvs evf_c2mosnand_1 | 3.3 | 3.3 | 933 | 936 | 0 |  | 0 |  | 9.0 | 5.7 |
| damage lvs cutvia | 3.2 | 3.1 | 2715 | 2718 | 0 |  | 0 |  | 21.1 | 4.9 |
| lvs evf_tspcr_2 | 3.2 | 3.0 | 975 | 978 | 0 |  | 0 |  | 6.1 | 6.0 |
| lvs evf_tspcs_1 | 3.2 | 3.2 | 975 | 978 | 0 |  | 0 |  | 5.9 | 5.5 |
| damage lvs nocont | 3.2 | 3.2 | 2708 | 2712 | 0 |  | 0 |  | 21.3 | 7.2 |
| damage lvs swapdck | 3.2 | 3.0 | 2712 | 2715 | 0 |  | 0 |  | 16.7 | 6.4 |
| lvs evf_tspcxor_1 | 3.2 | 3.0 | 978 | 982 | 0 |  | 0 |  | 6.3 | 5.9 |
| rules block rtlpipe | 2.7 | 2.7 | 888 | 891 | 0 |  | 0 |  |  |  |
| footprint-check | 2.6 | 2.5 | 2738 | 2741 | 0 |  | 0 |  |  |  |
| damage sim cutnode | 2.3 | 1.1 | 1154 | 1156 | 1 |  | 3145 |  | 4.0 | 2.0 |
| damage sim swapsd0 | 2.1 | 2.1 | 2716 | 2718 | 1 |  | 3470 |  | 12.6 | 4.5 |
| damage dominance | 2.1 | 2.1 | 1523 | 1525 | 14 | 15 | 0 | 0 |  |  |
| sta-tran-damaged-swap | 2.0 | 2.6 | 2682 | 2684 | 4 |  | 4985 |  | 5.6 | 5.6 |
| sta-tran-damaged-setup | 1.6 | 1.8 | 2685 | 2686 | 1 |  | 704 |  | 55.0 | 55.3 |
| sta-tran-damaged-table-min | 1.4 | 1.9 | 2692 | 2693 | 3 |  | 3535 |  |  |  |
| sta-tran-damaged-swap-slew | 1.2 | 1.4 | 2690 | 2691 | 2 |  | 2338 |  |  |  |
| template | 0.6 | 0.3 | 1036 | 1037 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_c2mos_1 | 0.5 | 0.2 | 1131 | 1132 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_c2mos_2 | 0.5 | 0.3 | 1132 | 1132 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_etspcxor_1 | 0.5 | 0.2 | 1138 | 1138 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_tspcdiv45_1 | 0.5 | 0.3 | 1140 | 1141 | 0 |  | 0 |  |  |  |
| xor evf_etspcxor_2 | 0.5 | 0.2 | 1138 | 1139 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_tspc_2 | 0.5 | 0.2 | 1140 | 1140 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_tspcmux_1 | 0.5 | 0.2 | 1141 | 1141 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_tspcmux_2 | 0.5 | 0.2 | 1141 | 1142 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_tspcr_1 | 0.5 | 0.2 | 1143 | 1143 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_c2mosnand_2 | 0.5 | 0.2 | 1133 | 1134 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_c2mosmux_1 | 0.4 | 0.3 | 1132 | 1133 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_tspc_1 | 0.4 | 0.2 | 1139 | 1140 | 0 |  | 0 |  | 1.1 | 0.4 |
| xor evf_c2mosxor_1 | 0.4 | 0.2 | 1134 | 1134 | 0 |  | 0 |  | 1.0 | 0.5 |
| xor evf_tspcxor_1 | 0.4 | 0.2 | 1144 | 1145 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_inv_1 | 0.4 | 0.2 | 1139 | 1139 | 0 |  | 0 |  | 0.6 | 0.3 |
| xor evf_etspcf_1 | 0.4 | 0.2 | 1135 | 1135 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_etspcmux_2 | 0.4 | 0.2 | 1136 | 1137 | 0 |  | 0 |  | 0.8 | 0.3 |
| xor evf_etspcmux_1 | 0.4 | 0.2 | 1136 | 1136 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_etspc_2 | 0.4 | 0.2 | 1135 | 1135 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcr_2 | 0.4 | 0.2 | 1143 | 1144 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_etspcnand_2 | 0.4 | 0.2 | 1137 | 1138 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_etspcnand_1 | 0.4 | 0.2 | 1137 | 1137 | 0 |  | 0 |  | 1.1 | 0.4 |
| xor evf_tspcs_1 | 0.4 | 0.2 | 1144 | 1144 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_etspcf_2 | 0.4 | 0.2 | 1135 | 1136 | 0 |  | 0 |  | 0.9 | 0.3 |
| xor evf_tspcnand_2 | 0.4 | 0.2 | 1142 | 1143 | 0 |  | 0 |  | 1.1 | 0.4 |
| xor evf_tspcnand_1 | 0.3 | 0.2 | 1142 | 1142 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcxor_2 | 0.3 | 0.2 | 1145 | 1145 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_c2mosnand_1 | 0.2 | 0.2 | 1133 | 1133 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_c2mosxor_2 | 0.2 | 0.2 | 1134 | 1134 | 0 |  | 0 |  | 0.9 | 0.5 |
| rules block prbs31 | 0.2 | 0.2 | 889 | 889 | 0 |  | 0 |  |  |  |
| xor evf_etspc_1 | 0.2 | 0.2 | 1134 | 1134 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcs_2 | 0.2 | 0.2 | 1144 | 1144 | 0 |  | 0 |  | 0.6 | 0.3 |
| xor evf_c2mosmux_2 | 0.2 | 0.2 | 1133 | 1133 | 0 |  | 0 |  | 0.9 | 0.5 |
| rules block allcells | 0.1 | 0.1 | 888 | 888 | 0 |  | 0 |  | 0.3 | 0.1 |
| rules block ser8 | 0.1 | 0.1 | 888 | 888 | 0 |  | 0 |  | 0.1 | 0.1 |
| rules block des8 | 0.1 | 0.1 | 888 | 888 | 0 |  | 0 |  | 0.1 | 0.1 |
| rules block ser8div | 0.1 | 0.1 | 889 | 889 | 0 |  | 0 |  |  |  |
| rules block prbs15 | 0.1 | 0.1 | 889 | 889 | 0 |  | 0 |  |  |  |
| rules block prbs7 | 0.0 | 0.0 | 693 | 693 | 0 |  | 0 |  | 0.1 | 0.0 |

Sum of the 171 stages: wall 5280 s, CPU 5389 s, 2760 ngspice runs, 3288077 accepted points.
