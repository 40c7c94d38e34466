# make test stage times

Last run: 2026-12-18 16:09 UTC at a64a385 on 2 cores of 8 (AMD EPYC); wall time 3263 s (54 min); 859 passed, 0 failed.

Stages run in parallel (make -j), so their sums exceed the wall time. Wall and CPU seconds (user + system of every process the stage ran) are reported, never gated: they differ between machines. The gate's budget is a count, the same on every machine: the ngspice runs of a stage and their accepted transient time points, against `[budget.stage]` of spec/evalflop.toml (`make test` fails a stage over either; flow/budget.py). Start and end in seconds since the run began.

Before: the same stages in the run of reports/ci-stages-before.tsv (last stage ended 4576 s after the start; stage wall sum 8727 s, CPU sum 7828 s, 4066 ngspice runs, 3072124 accepted points).

CPU seconds of all the checks (every process of make test): 6433 s, of which 6310 s in the stages below.

| stage | wall s | CPU s | start s | end s | ngspice runs | budget | accepted points | budget | wall s before | CPU s before |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| sta-tran-ss | 591.1 | 910.9 | 2562 | 3153 | 460 | 470 | 572122 | 590000 | 970.8 | 921.1 |
| sta-tran-tt | 589.3 | 878.5 | 1972 | 2561 | 460 | 470 | 529110 | 540000 | 908.2 | 939.6 |
| regen-divider | 530.8 | 567.6 | 1438 | 1969 | 99 | 110 | 276566 | 290000 |  |  |
| liberty-test | 468.1 | 546.3 | 1187 | 1655 | 366 | 370 | 319116 | 330000 | 466.8 | 511.7 |
| cargo test | 403.5 | 180.4 | 2520 | 2924 | 0 |  | 0 |  | 602.9 | 280.4 |
| tran block prbs7 evf_tspc_1 | 317.0 | 257.6 | 162 | 479 | 1 | 1 | 17500 | 18000 | 679.8 | 462.7 |
| orfs rtlpipe evf_tspc_1 | 262.0 | 277.4 | 547 | 809 | 0 |  | 0 |  |  |  |
| regen-char | 174.5 | 220.2 | 162 | 337 | 374 | 390 | 349050 | 360000 | 1708.6 | 2200.5 |
| orfs allcells evf_tspc_1 | 151.6 | 172.5 | 479 | 631 | 0 |  | 0 |  | 288.7 | 239.0 |
| drc block allcells | 133.1 | 66.0 | 2924 | 3057 | 0 |  | 0 |  | 228.8 | 88.2 |
| drc mixed | 116.0 | 72.8 | 1244 | 1360 | 0 |  | 0 |  | 156.2 | 90.7 |
| orfs prbs31 evf_tspc_1 | 107.1 | 110.4 | 732 | 839 | 0 |  | 0 |  |  |  |
| drc block rtlpipe | 106.0 | 104.5 | 960 | 1066 | 0 |  | 0 |  |  |  |
| drc block ser8div | 105.9 | 52.9 | 3057 | 3163 | 0 |  | 0 |  |  |  |
| postlayout | 105.1 | 108.6 | 1863 | 1969 | 64 | 66 | 204254 | 210000 | 217.2 | 210.7 |
| orfs prbs15 evf_tspc_1 | 100.5 | 72.2 | 631 | 732 | 0 |  | 0 |  |  |  |
| orfs ser8 evf_tspc_1 | 98.4 | 98.2 | 380 | 478 | 0 |  | 0 |  | 147.1 | 106.8 |
| divider-indep-fmax | 75.0 | 115.3 | 3187 | 3262 | 40 | 41 | 180222 | 190000 |  |  |
| cargo build | 71.0 | 134.9 | 1 | 72 | 0 |  | 0 |  | 94.9 | 181.4 |
| orfs des8 evf_tspc_1 | 68.6 | 59.1 | 478 | 547 | 0 |  | 0 |  | 152.0 | 110.6 |
| orfs ser8div evf_tspc_1 | 68.3 | 67.5 | 810 | 878 | 0 |  | 0 |  |  |  |
| regen-retention | 58.1 | 57.5 | 1182 | 1241 | 170 | 180 | 33267 | 34000 | 143.8 | 141.8 |
| drc block prbs7 | 56.9 | 51.7 | 841 | 898 | 0 |  | 0 |  | 126.2 | 76.1 |
| drc block ser8 | 54.5 | 53.5 | 886 | 941 | 0 |  | 0 |  | 103.9 | 61.7 |
| dominance | 54.3 | 54.4 | 1746 | 1801 | 294 | 300 | 0 | 0 | 78.3 | 72.9 |
| drc block des8 | 53.4 | 52.1 | 907 | 960 | 0 |  | 0 |  | 93.8 | 57.3 |
| drc block prbs15 | 51.0 | 50.1 | 977 | 1028 | 0 |  | 0 |  |  |  |
| drc block prbs31 | 49.5 | 48.3 | 1037 | 1086 | 0 |  | 0 |  |  |  |
| orfs prbs7 evf_tspc_1 | 44.6 | 49.7 | 83 | 128 | 0 |  | 0 |  | 61.9 | 69.3 |
| regen-char-pairs | 40.7 | 53.1 | 337 | 377 | 91 | 93 | 75850 | 78000 | 123.7 | 154.5 |
| pex block prbs7 evf_tspc_1 | 33.9 | 33.9 | 128 | 162 | 0 |  | 0 |  | 42.5 | 42.4 |
| divider-indep-setuphold | 33.5 | 26.5 | 1693 | 1726 | 2 | 2 | 7956 | 8200 |  |  |
| pex block ser8div evf_tspc_1 | 33.0 | 32.7 | 1091 | 1124 | 0 |  | 0 |  |  |  |
| drc batch cells+arrays | 31.1 | 30.7 | 1097 | 1129 | 0 |  | 0 |  | 68.0 | 39.8 |
| footprint-cases | 31.1 | 17.3 | 3210 | 3241 | 0 |  | 0 |  |  |  |
| schematic-evf_c2mosxor_1 | 26.3 | 10.8 | 2110 | 2136 | 6 |  | 19244 |  | 37.0 | 18.2 |
| schematic-evf_c2mosnand_2 | 25.4 | 9.8 | 2084 | 2110 | 6 |  | 19363 |  | 42.1 | 17.7 |
| schematic-evf_etspcxor_2 | 23.9 | 10.5 | 2315 | 2339 | 13 |  | 19295 |  | 20.7 | 14.0 |
| schematic-evf_etspcxor_1 | 22.9 | 9.2 | 2292 | 2315 | 13 |  | 19229 |  | 16.2 | 10.4 |
| schematic-evf_tspcxor_2 | 21.7 | 9.2 | 2498 | 2520 | 6 |  | 19360 |  | 22.7 | 12.4 |
| schematic-evf_c2mosxor_2 | 21.7 | 11.8 | 2136 | 2158 | 6 |  | 19274 |  | 47.4 | 19.4 |
| schematic-evf_etspcmux_1 | 20.9 | 9.1 | 2223 | 2244 | 13 |  | 19296 |  | 19.8 | 13.1 |
| schematic-evf_etspc_1 | 20.7 | 8.9 | 2158 | 2179 | 13 |  | 19214 |  | 24.5 | 10.4 |
| schematic-evf_tspcmux_2 | 20.4 | 8.3 | 2381 | 2402 | 6 |  | 19337 |  | 20.3 | 11.1 |
| schematic-evf_tspcr_1 | 19.4 | 7.5 | 2426 | 2445 | 13 |  | 19497 |  | 14.3 | 9.4 |
| divider-indep-ckq-ss | 19.0 | 18.2 | 1673 | 1692 | 5 |  | 27227 |  |  |  |
| schematic-evf_c2mosnand_1 | 18.8 | 8.7 | 2066 | 2084 | 6 |  | 19158 |  | 36.3 | 15.9 |
| liberty-arc-check | 18.3 | 14.6 | 1844 | 1863 | 30 | 30 | 34910 | 36000 |  |  |
| schematic-evf_tspcmux_1 | 18.0 | 7.1 | 2363 | 2381 | 6 |  | 19296 |  | 19.4 | 11.5 |
| schematic-evf_etspcmux_2 | 17.9 | 8.3 | 2244 | 2262 | 13 |  | 19363 |  | 15.1 | 10.5 |
| divider-indep-ckq-tt | 17.2 | 15.8 | 1655 | 1672 | 5 |  | 27227 |  |  |  |
| schematic-evf_tspcxor_1 | 16.8 | 7.1 | 2482 | 2498 | 6 |  | 19229 |  | 23.5 | 11.8 |
| schematic-evf_c2mosmux_2 | 16.7 | 11.4 | 2049 | 2065 | 6 |  | 19257 |  | 50.6 | 21.6 |
| schematic-evf_etspc_2 | 16.4 | 7.3 | 2179 | 2195 | 13 |  | 19278 |  | 25.5 | 11.0 |
| lvs block rtlpipe | 16.3 | 16.1 | 961 | 977 | 0 |  | 0 |  |  |  |
| schematic-evf_c2mosmux_1 | 15.5 | 10.8 | 2033 | 2049 | 6 |  | 19244 |  | 44.8 | 19.3 |
| schematic-evf_etspcnand_2 | 15.4 | 7.8 | 2276 | 2292 | 13 |  | 19325 |  | 20.7 | 13.3 |
| pex | 15.3 | 14.2 | 83 | 99 | 0 |  | 0 |  | 21.4 | 20.1 |
| divider-check | 14.8 | 14.7 | 1422 | 1437 | 2 | 2 | 12828 | 14000 |  |  |
| schematic-evf_tspcr_2 | 14.7 | 7.8 | 2445 | 2460 | 13 |  | 19449 |  | 20.3 | 12.9 |
| schematic-evf_tspc_2 | 14.4 | 5.9 | 2349 | 2363 | 6 |  | 19257 |  | 12.1 | 8.6 |
| schematic-evf_etspcf_2 | 14.1 | 7.9 | 2209 | 2223 | 13 |  | 19437 |  | 13.8 | 9.3 |
| schematic-evf_etspcnand_1 | 13.7 | 6.7 | 2262 | 2276 | 13 |  | 19249 |  | 12.9 | 8.3 |
| schematic-evf_etspcf_1 | 13.7 | 5.8 | 2195 | 2209 | 13 |  | 19392 |  | 17.0 | 7.5 |
| schematic-evf_c2mos_2 | 13.6 | 9.5 | 2020 | 2033 | 6 |  | 19189 |  | 29.7 | 16.0 |
| schematic-evf_tspcnand_1 | 12.9 | 5.9 | 2402 | 2414 | 6 |  | 19205 |  | 13.9 | 10.1 |
| schematic-evf_c2mos_1 | 12.5 | 10.4 | 2007 | 2019 | 6 |  | 19163 |  | 20.4 | 13.1 |
| divider-damage mc-cut evf_tspcdiv45_1 | 12.4 | 8.0 | 3184 | 3196 | 1 |  | 6786 |  |  |  |
| schematic-evf_tspcs_1 | 12.1 | 4.9 | 2460 | 2472 | 6 |  | 19194 |  | 8.8 | 5.8 |
| damage drc m1space | 12.0 | 11.7 | 3171 | 3183 | 0 |  | 0 |  | 44.9 | 16.5 |
| lvs block allcells | 11.8 | 11.4 | 949 | 961 | 0 |  | 0 |  | 18.4 | 11.9 |
| layout | 11.2 | 22.2 | 72 | 83 | 0 |  | 0 |  | 15.0 | 29.6 |
| schematic-evf_tspcnand_2 | 11.2 | 7.1 | 2415 | 2426 | 6 |  | 19403 |  | 16.5 | 11.5 |
| divider-damage mc-swap evf_tspcdiv45_1 | 9.9 | 6.7 | 3197 | 3207 | 1 |  | 6627 |  |  |  |
| schematic-evf_tspc_1 | 9.9 | 4.5 | 2339 | 2348 | 6 |  | 19280 |  | 12.0 | 7.7 |
| orfs planted rtlpipe no-dont-use | 9.4 | 5.0 | 1808 | 1818 | 0 |  | 0 |  |  |  |
| schematic-evf_tspcs_2 | 9.2 | 5.2 | 2472 | 2481 | 6 |  | 19276 |  | 12.8 | 8.5 |
| lvs block ser8div | 8.9 | 7.8 | 3163 | 3172 | 0 |  | 0 |  |  |  |
| damage lvs cutnode | 8.9 | 4.7 | 1381 | 1390 | 0 |  | 0 |  | 15.6 | 6.8 |
| lvs block ser8 | 8.8 | 8.8 | 898 | 907 | 0 |  | 0 |  | 19.4 | 10.7 |
| damage lvs swapsd0 | 8.6 | 4.7 | 1394 | 1402 | 0 |  | 0 |  | 14.7 | 7.4 |
| lvs block des8 | 8.3 | 7.8 | 941 | 949 | 0 |  | 0 |  | 19.4 | 11.0 |
| lvs block prbs7 | 8.3 | 7.9 | 878 | 886 | 0 |  | 0 |  | 21.0 | 11.4 |
| lvs block prbs15 | 8.2 | 7.9 | 1028 | 1037 | 0 |  | 0 |  |  |  |
| lvs block prbs31 | 8.2 | 7.8 | 1066 | 1074 | 0 |  | 0 |  |  |  |
| tran block ser8div evf_tspc_1 | 5.0 | 5.0 | 3166 | 3171 | 1 | 1 | 5300 | 5500 |  |  |
| lvs evf_tspcxor_2 | 4.8 | 3.4 | 1182 | 1187 | 0 |  | 0 |  | 8.3 | 5.9 |
| sta-tran-damaged-flip | 4.8 | 5.7 | 3158 | 3163 | 4 |  | 5229 |  | 10.2 | 10.2 |
| lvs evf_tspcnand_1 | 4.5 | 4.5 | 1167 | 1171 | 0 |  | 0 |  | 5.1 | 4.7 |
| lvs evf_c2mos_1 | 4.0 | 3.9 | 1124 | 1128 | 0 |  | 0 |  | 7.5 | 4.9 |
| lvs evf_tspcmux_2 | 4.0 | 3.9 | 1167 | 1171 | 0 |  | 0 |  | 6.6 | 4.9 |
| lvs evf_tspcs_2 | 3.9 | 3.9 | 1178 | 1182 | 0 |  | 0 |  | 6.1 | 6.0 |
| lvs evf_tspcnand_2 | 3.8 | 3.5 | 1171 | 1174 | 0 |  | 0 |  | 6.1 | 6.0 |
| lvs evf_inv_1 | 3.8 | 3.8 | 1156 | 1160 | 0 |  | 0 |  | 6.0 | 5.6 |
| lvs evf_tspcs_1 | 3.8 | 3.8 | 1175 | 1179 | 0 |  | 0 |  | 5.9 | 5.5 |
| lvs evf_etspcxor_2 | 3.7 | 3.7 | 1156 | 1160 | 0 |  | 0 |  | 5.1 | 5.0 |
| lvs evf_tspcr_1 | 3.6 | 3.6 | 1171 | 1175 | 0 |  | 0 |  | 5.5 | 5.2 |
| lvs evf_c2mos_2 | 3.5 | 3.3 | 1128 | 1132 | 0 |  | 0 |  | 8.1 | 5.2 |
| lvs evf_c2mosmux_1 | 3.5 | 3.5 | 1129 | 1132 | 0 |  | 0 |  | 10.0 | 6.1 |
| damage lvs cutvia | 3.5 | 3.4 | 3179 | 3182 | 0 |  | 0 |  | 21.1 | 4.9 |
| lvs evf_tspcmux_1 | 3.5 | 3.3 | 1163 | 1167 | 0 |  | 0 |  | 8.8 | 6.2 |
| lvs evf_tspcdiv45_1 | 3.5 | 3.5 | 1163 | 1167 | 0 |  | 0 |  |  |  |
| lvs evf_etspcxor_1 | 3.5 | 3.5 | 1153 | 1156 | 0 |  | 0 |  | 4.7 | 4.6 |
| damage lvs swapdck | 3.5 | 3.5 | 3175 | 3179 | 0 |  | 0 |  | 16.7 | 6.4 |
| lvs evf_tspc_1 | 3.5 | 3.3 | 1160 | 1163 | 0 |  | 0 |  | 6.4 | 5.8 |
| lvs evf_etspcf_2 | 3.4 | 3.3 | 1146 | 1149 | 0 |  | 0 |  | 4.5 | 4.2 |
| lvs evf_etspc_2 | 3.4 | 3.4 | 1142 | 1146 | 0 |  | 0 |  | 4.6 | 4.3 |
| lvs evf_tspc_2 | 3.4 | 3.2 | 1160 | 1163 | 0 |  | 0 |  | 6.4 | 5.0 |
| lvs evf_etspcmux_1 | 3.4 | 3.3 | 1146 | 1149 | 0 |  | 0 |  | 5.9 | 4.7 |
| lvs evf_tspcxor_1 | 3.4 | 3.4 | 1179 | 1182 | 0 |  | 0 |  | 6.3 | 5.9 |
| lvs evf_etspcmux_2 | 3.4 | 3.4 | 1149 | 1152 | 0 |  | 0 |  | 6.7 | 5.0 |
| lvs evf_tspcr_2 | 3.4 | 3.4 | 1174 | 1178 | 0 |  | 0 |  | 6.1 | 6.0 |
| lvs evf_c2mosxor_1 | 3.4 | 3.4 | 1135 | 1139 | 0 |  | 0 |  | 9.3 | 5.4 |
| damage lvs nocont | 3.4 | 3.4 | 3172 | 3175 | 0 |  | 0 |  | 21.3 | 7.2 |
| lvs evf_etspcnand_1 | 3.4 | 3.4 | 1149 | 1152 | 0 |  | 0 |  | 6.6 | 5.6 |
| lvs evf_etspc_1 | 3.4 | 3.4 | 1139 | 1142 | 0 |  | 0 |  | 4.6 | 4.6 |
| lvs evf_c2mosnand_1 | 3.4 | 3.2 | 1132 | 1135 | 0 |  | 0 |  | 9.0 | 5.7 |
| lvs evf_c2mosmux_2 | 3.4 | 3.2 | 1132 | 1135 | 0 |  | 0 |  | 9.8 | 5.2 |
| lvs evf_c2mosxor_2 | 3.4 | 3.4 | 1139 | 1142 | 0 |  | 0 |  | 6.4 | 5.4 |
| lvs evf_c2mosnand_2 | 3.4 | 3.4 | 1135 | 1139 | 0 |  | 0 |  | 10.9 | 5.4 |
| lvs evf_etspcnand_2 | 3.4 | 3.4 | 1152 | 1156 | 0 |  | 0 |  | 6.0 | 5.0 |
| lvs evf_etspcf_1 | 3.3 | 3.3 | 1142 | 1146 | 0 |  | 0 |  | 5.3 | 5.2 |
| damage sim swapsd0 | 2.9 | 2.9 | 3183 | 3186 | 1 |  | 3470 |  | 12.6 | 4.5 |
| footprint-check | 2.8 | 2.7 | 3207 | 3210 | 0 |  | 0 |  |  |  |
| damage sim cutnode | 2.6 | 2.1 | 1391 | 1394 | 1 |  | 3145 |  | 4.0 | 2.0 |
| sta-tran-damaged-swap | 2.4 | 2.9 | 3153 | 3156 | 4 |  | 4985 |  | 5.6 | 5.6 |
| rules block rtlpipe | 2.3 | 2.3 | 1088 | 1091 | 0 |  | 0 |  |  |  |
| damage dominance | 2.3 | 2.2 | 1804 | 1806 | 14 | 15 | 0 | 0 |  |  |
| sta-tran-damaged-setup | 1.6 | 1.8 | 3156 | 3158 | 1 |  | 704 |  | 55.0 | 55.3 |
| sta-tran-damaged-table-min | 1.5 | 2.1 | 3164 | 3166 | 3 |  | 3535 |  |  |  |
| sta-tran-damaged-swap-slew | 1.1 | 1.5 | 3163 | 3164 | 2 |  | 2338 |  |  |  |
| xor evf_tspcdiv45_1 | 0.8 | 0.4 | 1371 | 1372 | 0 |  | 0 |  |  |  |
| template | 0.7 | 0.4 | 1244 | 1244 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_tspcnand_1 | 0.7 | 0.4 | 1373 | 1374 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcs_1 | 0.7 | 0.3 | 1376 | 1377 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcr_2 | 0.7 | 0.4 | 1375 | 1376 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_tspcnand_2 | 0.6 | 0.3 | 1374 | 1375 | 0 |  | 0 |  | 1.1 | 0.4 |
| xor evf_c2mosxor_1 | 0.6 | 0.3 | 1364 | 1364 | 0 |  | 0 |  | 1.0 | 0.5 |
| xor evf_c2mosmux_1 | 0.5 | 0.3 | 1361 | 1362 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_c2mos_2 | 0.5 | 0.2 | 1361 | 1361 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_etspcf_2 | 0.5 | 0.2 | 1366 | 1367 | 0 |  | 0 |  | 0.9 | 0.3 |
| xor evf_etspc_1 | 0.5 | 0.3 | 1365 | 1365 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcmux_1 | 0.5 | 0.3 | 1372 | 1373 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_c2mosxor_2 | 0.5 | 0.3 | 1364 | 1365 | 0 |  | 0 |  | 0.9 | 0.5 |
| xor evf_c2mosmux_2 | 0.5 | 0.3 | 1362 | 1362 | 0 |  | 0 |  | 0.9 | 0.5 |
| xor evf_c2mosnand_2 | 0.5 | 0.3 | 1363 | 1364 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_tspcxor_2 | 0.5 | 0.3 | 1378 | 1378 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_tspcxor_1 | 0.5 | 0.3 | 1377 | 1378 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_c2mosnand_1 | 0.5 | 0.3 | 1363 | 1363 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcr_1 | 0.5 | 0.2 | 1375 | 1375 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_tspcs_2 | 0.5 | 0.3 | 1377 | 1377 | 0 |  | 0 |  | 0.6 | 0.3 |
| xor evf_etspcf_1 | 0.5 | 0.3 | 1366 | 1366 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_c2mos_1 | 0.5 | 0.3 | 1360 | 1361 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_etspc_2 | 0.5 | 0.3 | 1365 | 1366 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_etspcnand_1 | 0.5 | 0.3 | 1368 | 1368 | 0 |  | 0 |  | 1.1 | 0.4 |
| xor evf_etspcxor_1 | 0.5 | 0.3 | 1369 | 1369 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_etspcxor_2 | 0.5 | 0.2 | 1369 | 1370 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_inv_1 | 0.5 | 0.2 | 1370 | 1370 | 0 |  | 0 |  | 0.6 | 0.3 |
| xor evf_etspcmux_2 | 0.5 | 0.3 | 1367 | 1368 | 0 |  | 0 |  | 0.8 | 0.3 |
| xor evf_tspc_1 | 0.4 | 0.2 | 1370 | 1371 | 0 |  | 0 |  | 1.1 | 0.4 |
| xor evf_etspcmux_1 | 0.4 | 0.2 | 1367 | 1367 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_tspc_2 | 0.4 | 0.3 | 1371 | 1371 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_tspcmux_2 | 0.4 | 0.3 | 1373 | 1373 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_etspcnand_2 | 0.3 | 0.3 | 1369 | 1369 | 0 |  | 0 |  | 0.9 | 0.4 |
| rules block prbs31 | 0.2 | 0.2 | 1090 | 1090 | 0 |  | 0 |  |  |  |
| rules block prbs15 | 0.1 | 0.1 | 1090 | 1090 | 0 |  | 0 |  |  |  |
| rules block allcells | 0.1 | 0.1 | 1088 | 1088 | 0 |  | 0 |  | 0.3 | 0.1 |
| rules block ser8div | 0.1 | 0.1 | 1090 | 1090 | 0 |  | 0 |  |  |  |
| rules block ser8 | 0.1 | 0.1 | 1088 | 1088 | 0 |  | 0 |  | 0.1 | 0.1 |
| rules block prbs7 | 0.0 | 0.0 | 840 | 840 | 0 |  | 0 |  | 0.1 | 0.0 |
| rules block des8 | 0.0 | 0.1 | 1088 | 1088 | 0 |  | 0 |  | 0.1 | 0.1 |

Sum of the 171 stages: wall 6188 s, CPU 6310 s, 2760 ngspice runs, 3288077 accepted points.
