# make test stage times

Last run: 2026-12-18 19:30 UTC at b0bb54e on 2 cores of 8 (AMD EPYC); wall time 3149 s (52 min); 957 passed, 0 failed.

Stages run in parallel (make -j), so their sums exceed the wall time. Wall and CPU seconds (user + system of every process the stage ran) are reported, never gated: they differ between machines. The gate's budget is a count, the same on every machine: the ngspice runs of a stage and their accepted transient time points, against `[budget.stage]` of spec/evalflop.toml (`make test` fails a stage over either; flow/budget.py). Start and end in seconds since the run began.

Before: the same stages in the run of reports/ci-stages-before.tsv (last stage ended 4576 s after the start; stage wall sum 8727 s, CPU sum 7828 s, 4066 ngspice runs, 3072124 accepted points).

CPU seconds of all the checks (every process of make test): 6187 s, of which 6044 s in the stages below.

| stage | wall s | CPU s | start s | end s | ngspice runs | budget | accepted points | budget | wall s before | CPU s before |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| sta-tran-tt | 549.4 | 783.5 | 1956 | 2505 | 460 | 470 | 529110 | 540000 | 908.2 | 939.6 |
| sta-tran-ss | 529.7 | 822.1 | 2505 | 3035 | 460 | 470 | 572122 | 590000 | 970.8 | 921.1 |
| regen-divider | 486.0 | 533.5 | 1451 | 1937 | 99 | 110 | 276566 | 290000 |  |  |
| liberty-test | 437.3 | 506.6 | 1246 | 1683 | 366 | 370 | 319116 | 330000 | 466.8 | 511.7 |
| tran block prbs7 evf_tspc_1 | 388.2 | 306.0 | 216 | 604 | 1 | 1 | 17500 | 18000 | 679.8 | 462.7 |
| cargo test | 354.4 | 152.0 | 2544 | 2898 | 0 |  | 0 |  | 602.9 | 280.4 |
| orfs rtlpipe evf_tspc_1 | 234.9 | 238.5 | 604 | 839 | 0 |  | 0 |  |  |  |
| regen-char | 202.6 | 260.9 | 216 | 418 | 374 | 390 | 349050 | 360000 | 1708.6 | 2200.5 |
| orfs allcells evf_tspc_1 | 176.5 | 173.7 | 598 | 775 | 0 |  | 0 |  | 288.7 | 239.0 |
| drc block allcells | 134.0 | 60.9 | 2898 | 3032 | 0 |  | 0 |  | 228.8 | 88.2 |
| drc mixed | 106.4 | 69.9 | 1269 | 1376 | 0 |  | 0 |  | 156.2 | 90.7 |
| postlayout | 104.6 | 110.6 | 1939 | 2043 | 64 | 66 | 204254 | 210000 | 217.2 | 210.7 |
| drc block rtlpipe | 104.4 | 101.4 | 976 | 1081 | 0 |  | 0 |  |  |  |
| cargo build | 95.4 | 182.8 | 1 | 96 | 0 |  | 0 |  | 94.9 | 181.4 |
| divider-indep-fmax | 71.9 | 107.4 | 3077 | 3149 | 40 | 41 | 180222 | 190000 |  |  |
| orfs ser8 evf_tspc_1 | 70.1 | 74.3 | 467 | 537 | 0 |  | 0 |  | 147.1 | 106.8 |
| orfs prbs15 evf_tspc_1 | 69.6 | 66.3 | 775 | 845 | 0 |  | 0 |  |  |  |
| orfs prbs31 evf_tspc_1 | 67.6 | 70.6 | 839 | 907 | 0 |  | 0 |  |  |  |
| orfs ser8div evf_tspc_1 | 66.4 | 61.6 | 845 | 911 | 0 |  | 0 |  |  |  |
| orfs prbs7 evf_tspc_1 | 66.0 | 73.7 | 114 | 180 | 0 |  | 0 |  | 61.9 | 69.3 |
| lvs cases | 64.2 | 57.9 | 1874 | 1939 | 0 |  | 0 |  |  |  |
| orfs des8 evf_tspc_1 | 61.0 | 63.9 | 537 | 598 | 0 |  | 0 |  | 152.0 | 110.6 |
| drc batch cells+arrays | 56.3 | 35.7 | 1201 | 1257 | 0 |  | 0 |  | 68.0 | 39.8 |
| dominance | 53.6 | 53.6 | 1758 | 1812 | 294 | 300 | 0 | 0 | 78.3 | 72.9 |
| drc block prbs15 | 50.5 | 48.7 | 1016 | 1067 | 0 |  | 0 |  |  |  |
| drc block prbs31 | 48.6 | 47.1 | 1075 | 1124 | 0 |  | 0 |  |  |  |
| regen-char-pairs | 46.0 | 60.0 | 418 | 464 | 91 | 93 | 75850 | 78000 | 123.7 | 154.5 |
| damage drc m1space |  |  |  |  |  |  |  |  | 44.9 | 16.5 |
| regen-retention | 44.7 | 60.3 | 1201 | 1246 | 170 | 180 | 33267 | 34000 | 143.8 | 141.8 |
| drc block des8 | 44.5 | 43.5 | 958 | 1002 | 0 |  | 0 |  | 93.8 | 57.3 |
| drc block ser8div | 43.0 | 39.5 | 3032 | 3076 | 0 |  | 0 |  |  |  |
| drc block prbs7 | 42.4 | 41.4 | 908 | 950 | 0 |  | 0 |  | 126.2 | 76.1 |
| drc block ser8 | 42.0 | 40.9 | 919 | 961 | 0 |  | 0 |  | 103.9 | 61.7 |
| pex block prbs7 evf_tspc_1 | 35.0 | 34.9 | 180 | 215 | 0 |  | 0 |  | 42.5 | 42.4 |
| pex block ser8div evf_tspc_1 | 33.7 | 32.8 | 1113 | 1147 | 0 |  | 0 |  |  |  |
| divider-indep-setuphold | 32.8 | 22.7 | 1711 | 1744 | 2 | 2 | 7956 | 8200 |  |  |
| footprint-cases | 28.1 | 16.0 | 3096 | 3124 | 0 |  | 0 |  |  |  |
| schematic-evf_c2mosxor_1 | 27.7 | 11.5 | 2209 | 2236 | 6 |  | 19244 |  | 37.0 | 18.2 |
| schematic-evf_c2mosxor_2 | 27.6 | 12.0 | 2236 | 2264 | 6 |  | 19274 |  | 47.4 | 19.4 |
| schematic-evf_c2mosnand_2 | 27.2 | 10.6 | 2181 | 2209 | 6 |  | 19363 |  | 42.1 | 17.7 |
| schematic-evf_c2mosmux_1 | 24.7 | 9.6 | 2118 | 2142 | 6 |  | 19244 |  | 44.8 | 19.3 |
| pex | 23.4 | 21.9 | 114 | 138 | 0 |  | 0 |  | 21.4 | 20.1 |
| schematic-evf_c2mosmux_2 | 22.4 | 10.9 | 2143 | 2165 | 6 |  | 19257 |  | 50.6 | 21.6 |
| schematic-evf_c2mos_2 | 21.1 | 8.4 | 2097 | 2118 | 6 |  | 19189 |  | 29.7 | 16.0 |
| schematic-evf_c2mos_1 | 20.3 | 8.8 | 2076 | 2096 | 6 |  | 19163 |  | 20.4 | 13.1 |
| schematic-evf_tspcmux_2 | 18.2 | 7.8 | 2442 | 2460 | 6 |  | 19337 |  | 20.3 | 11.1 |
| layout | 17.8 | 34.6 | 96 | 114 | 0 |  | 0 |  | 15.0 | 29.6 |
| schematic-evf_etspcmux_1 | 17.5 | 7.1 | 2317 | 2335 | 13 |  | 19296 |  | 19.8 | 13.1 |
| schematic-evf_etspcnand_2 | 17.3 | 7.3 | 2363 | 2381 | 13 |  | 19325 |  | 20.7 | 13.3 |
| schematic-evf_etspcxor_2 | 16.3 | 7.9 | 2394 | 2411 | 13 |  | 19295 |  | 20.7 | 14.0 |
| liberty-arc-check | 16.2 | 15.9 | 1858 | 1874 | 30 | 30 | 34910 | 36000 |  |  |
| schematic-evf_c2mosnand_1 | 16.2 | 8.7 | 2165 | 2181 | 6 |  | 19158 |  | 36.3 | 15.9 |
| schematic-evf_etspc_1 | 15.7 | 6.6 | 2264 | 2280 | 13 |  | 19214 |  | 24.5 | 10.4 |
| schematic-evf_etspc_2 | 15.6 | 6.7 | 2280 | 2296 | 13 |  | 19278 |  | 25.5 | 11.0 |
| divider-indep-ckq-ss | 15.6 | 14.2 | 1695 | 1711 | 5 |  | 27227 |  |  |  |
| schematic-evf_etspcmux_2 | 14.8 | 7.6 | 2335 | 2350 | 13 |  | 19363 |  | 15.1 | 10.5 |
| divider-check | 14.5 | 14.2 | 1435 | 1450 | 2 | 2 | 12828 | 14000 |  |  |
| lvs block rtlpipe | 14.2 | 13.7 | 1002 | 1016 | 0 |  | 0 |  |  |  |
| schematic-evf_tspcmux_1 | 14.1 | 6.5 | 2428 | 2442 | 6 |  | 19296 |  | 19.4 | 11.5 |
| schematic-evf_tspcxor_2 | 13.8 | 7.3 | 2530 | 2544 | 6 |  | 19360 |  | 22.7 | 12.4 |
| schematic-evf_etspcxor_1 | 13.7 | 6.8 | 2381 | 2394 | 13 |  | 19229 |  | 16.2 | 10.4 |
| schematic-evf_etspcnand_1 | 13.4 | 6.4 | 2350 | 2363 | 13 |  | 19249 |  | 12.9 | 8.3 |
| schematic-evf_tspcr_1 | 12.7 | 6.8 | 2480 | 2493 | 13 |  | 19497 |  | 14.3 | 9.4 |
| schematic-evf_etspcf_2 | 12.0 | 6.4 | 2305 | 2317 | 13 |  | 19437 |  | 13.8 | 9.3 |
| schematic-evf_tspcr_2 | 11.7 | 7.3 | 2493 | 2505 | 13 |  | 19449 |  | 20.3 | 12.9 |
| divider-indep-ckq-tt | 11.6 | 14.0 | 1683 | 1694 | 5 |  | 27227 |  |  |  |
| schematic-evf_tspcnand_2 | 11.6 | 6.4 | 2468 | 2480 | 6 |  | 19403 |  | 16.5 | 11.5 |
| divider-damage mc-swap evf_tspcdiv45_1 | 11.4 | 6.5 | 3082 | 3094 | 1 |  | 6627 |  |  |  |
| schematic-evf_tspcxor_1 | 11.2 | 6.4 | 2519 | 2530 | 6 |  | 19229 |  | 23.5 | 11.8 |
| schematic-evf_etspcf_1 | 9.5 | 5.5 | 2296 | 2305 | 13 |  | 19392 |  | 17.0 | 7.5 |
| divider-damage mc-cut evf_tspcdiv45_1 | 9.3 | 7.3 | 3072 | 3081 | 1 |  | 6786 |  |  |  |
| orfs planted rtlpipe no-dont-use | 8.9 | 4.8 | 1818 | 1826 | 0 |  | 0 |  |  |  |
| schematic-evf_tspc_2 | 8.7 | 5.2 | 2419 | 2428 | 6 |  | 19257 |  | 12.1 | 8.6 |
| lvs block allcells | 8.3 | 8.2 | 968 | 976 | 0 |  | 0 |  | 18.4 | 11.9 |
| schematic-evf_tspcnand_1 | 8.3 | 5.2 | 2460 | 2468 | 6 |  | 19205 |  | 13.9 | 10.1 |
| lvs block prbs15 | 8.2 | 8.0 | 1067 | 1075 | 0 |  | 0 |  |  |  |
| schematic-evf_tspc_1 | 8.0 | 4.2 | 2411 | 2419 | 6 |  | 19280 |  | 12.0 | 7.7 |
| lvs block prbs31 | 7.9 | 7.7 | 1081 | 1089 | 0 |  | 0 |  |  |  |
| schematic-evf_tspcs_2 | 7.5 | 4.7 | 2511 | 2519 | 6 |  | 19276 |  | 12.8 | 8.5 |
| damage lvs swapsd0 | 7.4 | 4.0 | 1410 | 1417 | 0 |  | 0 |  | 14.7 | 7.4 |
| lvs block des8 | 7.4 | 7.3 | 961 | 968 | 0 |  | 0 |  | 19.4 | 11.0 |
| lvs block prbs7 | 7.3 | 7.2 | 911 | 919 | 0 |  | 0 |  | 21.0 | 11.4 |
| lvs block ser8div | 7.1 | 6.9 | 3046 | 3053 | 0 |  | 0 |  |  |  |
| lvs block ser8 | 7.1 | 6.8 | 950 | 958 | 0 |  | 0 |  | 19.4 | 10.7 |
| damage lvs cutnode | 6.7 | 4.1 | 1400 | 1407 | 0 |  | 0 |  | 15.6 | 6.8 |
| schematic-evf_tspcs_1 | 6.6 | 3.8 | 2505 | 2511 | 6 |  | 19194 |  | 8.8 | 5.8 |
| tran block ser8div evf_tspc_1 | 5.1 | 5.0 | 3053 | 3058 | 1 | 1 | 5300 | 5500 |  |  |
| lvs evf_tspcs_2 | 4.1 | 3.9 | 1191 | 1195 | 0 |  | 0 |  | 6.1 | 6.0 |
| lvs evf_c2mosmux_1 | 3.9 | 3.5 | 1135 | 1139 | 0 |  | 0 |  | 10.0 | 6.1 |
| lvs evf_c2mos_1 | 3.8 | 3.4 | 1128 | 1132 | 0 |  | 0 |  | 7.5 | 4.9 |
| lvs evf_tspcdiv45_1 | 3.8 | 3.6 | 1176 | 1180 | 0 |  | 0 |  |  |  |
| lvs evf_c2mosxor_1 | 3.8 | 3.6 | 1147 | 1151 | 0 |  | 0 |  | 9.3 | 5.4 |
| lvs evf_c2mosnand_1 | 3.8 | 3.6 | 1143 | 1147 | 0 |  | 0 |  | 9.0 | 5.7 |
| lvs evf_c2mosmux_2 | 3.7 | 3.5 | 1139 | 1143 | 0 |  | 0 |  | 9.8 | 5.2 |
| lvs evf_tspcr_1 | 3.7 | 3.5 | 1184 | 1188 | 0 |  | 0 |  | 5.5 | 5.2 |
| lvs evf_etspcmux_2 | 3.7 | 3.5 | 1161 | 1165 | 0 |  | 0 |  | 6.7 | 5.0 |
| lvs evf_tspcmux_1 | 3.7 | 3.3 | 1176 | 1180 | 0 |  | 0 |  | 8.8 | 6.2 |
| lvs evf_tspcxor_1 | 3.7 | 3.5 | 1191 | 1195 | 0 |  | 0 |  | 6.3 | 5.9 |
| lvs evf_etspcmux_1 | 3.7 | 3.4 | 1158 | 1162 | 0 |  | 0 |  | 5.9 | 4.7 |
| lvs evf_etspcnand_2 | 3.7 | 3.3 | 1165 | 1169 | 0 |  | 0 |  | 6.0 | 5.0 |
| lvs evf_tspcr_2 | 3.7 | 3.3 | 1187 | 1191 | 0 |  | 0 |  | 6.1 | 6.0 |
| lvs evf_c2mosxor_2 | 3.7 | 3.4 | 1151 | 1154 | 0 |  | 0 |  | 6.4 | 5.4 |
| lvs evf_etspcnand_1 | 3.7 | 3.6 | 1162 | 1166 | 0 |  | 0 |  | 6.6 | 5.6 |
| lvs evf_tspc_1 | 3.7 | 3.5 | 1172 | 1176 | 0 |  | 0 |  | 6.4 | 5.8 |
| lvs evf_tspcnand_1 | 3.6 | 3.4 | 1180 | 1184 | 0 |  | 0 |  | 5.1 | 4.7 |
| lvs evf_etspcf_2 | 3.6 | 3.3 | 1158 | 1161 | 0 |  | 0 |  | 4.5 | 4.2 |
| lvs evf_tspc_2 | 3.6 | 3.5 | 1173 | 1176 | 0 |  | 0 |  | 6.4 | 5.0 |
| lvs evf_tspcxor_2 | 3.6 | 3.3 | 1195 | 1198 | 0 |  | 0 |  | 8.3 | 5.9 |
| lvs evf_etspc_2 | 3.6 | 3.4 | 1154 | 1158 | 0 |  | 0 |  | 4.6 | 4.3 |
| lvs evf_c2mosnand_2 | 3.6 | 3.5 | 1147 | 1151 | 0 |  | 0 |  | 10.9 | 5.4 |
| lvs evf_inv_1 | 3.6 | 3.4 | 1169 | 1173 | 0 |  | 0 |  | 6.0 | 5.6 |
| lvs evf_tspcmux_2 | 3.6 | 3.4 | 1180 | 1184 | 0 |  | 0 |  | 6.6 | 4.9 |
| lvs evf_tspcs_1 | 3.5 | 3.4 | 1188 | 1191 | 0 |  | 0 |  | 5.9 | 5.5 |
| lvs evf_etspcxor_1 | 3.5 | 3.2 | 1166 | 1169 | 0 |  | 0 |  | 4.7 | 4.6 |
| lvs evf_etspcxor_2 | 3.5 | 3.4 | 1169 | 1172 | 0 |  | 0 |  | 5.1 | 5.0 |
| lvs evf_etspcf_1 | 3.5 | 3.3 | 1155 | 1158 | 0 |  | 0 |  | 5.3 | 5.2 |
| lvs evf_c2mos_2 | 3.5 | 3.4 | 1132 | 1135 | 0 |  | 0 |  | 8.1 | 5.2 |
| lvs evf_etspc_1 | 3.5 | 3.2 | 1151 | 1154 | 0 |  | 0 |  | 4.6 | 4.6 |
| lvs evf_tspcnand_2 | 3.5 | 3.4 | 1184 | 1187 | 0 |  | 0 |  | 6.1 | 6.0 |
| sta-tran-damaged-flip | 3.4 | 4.7 | 3039 | 3043 | 4 |  | 5229 |  | 10.2 | 10.2 |
| damage lvs cutvia | 3.4 | 3.2 | 3065 | 3069 | 0 |  | 0 |  | 21.1 | 4.9 |
| damage lvs swapdck | 3.3 | 3.2 | 3062 | 3065 | 0 |  | 0 |  | 16.7 | 6.4 |
| damage lvs nocont | 3.2 | 3.2 | 3059 | 3062 | 0 |  | 0 |  | 21.3 | 7.2 |
| footprint-check | 2.7 | 2.7 | 3094 | 3096 | 0 |  | 0 |  |  |  |
| rules block rtlpipe | 2.5 | 2.5 | 1108 | 1111 | 0 |  | 0 |  |  |  |
| damage sim swapsd0 | 2.5 | 2.4 | 3069 | 3072 | 1 |  | 3470 |  | 12.6 | 4.5 |
| damage dominance | 2.2 | 2.3 | 1813 | 1816 | 14 | 15 | 0 | 0 |  |  |
| damage sim cutnode | 2.0 | 1.3 | 1408 | 1410 | 1 |  | 3145 |  | 4.0 | 2.0 |
| sta-tran-damaged-swap | 1.8 | 2.6 | 3035 | 3037 | 4 |  | 4985 |  | 5.6 | 5.6 |
| sta-tran-damaged-table-min | 1.6 | 2.0 | 3044 | 3046 | 3 |  | 3535 |  |  |  |
| sta-tran-damaged-setup | 1.5 | 1.6 | 3037 | 3039 | 1 |  | 704 |  | 55.0 | 55.3 |
| sta-tran-damaged-swap-slew | 1.2 | 1.4 | 3043 | 3044 | 2 |  | 2338 |  |  |  |
| xor evf_c2mosxor_2 | 0.9 | 0.4 | 1381 | 1382 | 0 |  | 0 |  | 0.9 | 0.5 |
| xor evf_etspcxor_1 | 0.9 | 0.4 | 1388 | 1389 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_c2mos_1 | 0.8 | 0.4 | 1376 | 1377 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcmux_1 | 0.8 | 0.6 | 1392 | 1393 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_c2mosnand_1 | 0.8 | 0.4 | 1379 | 1380 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcxor_1 | 0.8 | 0.4 | 1397 | 1398 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_etspcmux_2 | 0.8 | 0.4 | 1385 | 1386 | 0 |  | 0 |  | 0.8 | 0.3 |
| xor evf_c2mosmux_2 | 0.8 | 0.4 | 1379 | 1379 | 0 |  | 0 |  | 0.9 | 0.5 |
| xor evf_c2mosmux_1 | 0.8 | 0.4 | 1378 | 1378 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_etspcf_2 | 0.7 | 0.4 | 1384 | 1385 | 0 |  | 0 |  | 0.9 | 0.3 |
| xor evf_tspc_1 | 0.7 | 0.3 | 1390 | 1391 | 0 |  | 0 |  | 1.1 | 0.4 |
| xor evf_etspcmux_1 | 0.7 | 0.4 | 1385 | 1385 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_etspcxor_2 | 0.7 | 0.4 | 1389 | 1389 | 0 |  | 0 |  | 0.7 | 0.4 |
| template | 0.7 | 0.4 | 1260 | 1261 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_etspcnand_1 | 0.7 | 0.4 | 1386 | 1387 | 0 |  | 0 |  | 1.1 | 0.4 |
| xor evf_tspc_2 | 0.7 | 0.4 | 1391 | 1392 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_etspcnand_2 | 0.7 | 0.4 | 1387 | 1388 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_tspcnand_1 | 0.7 | 0.4 | 1394 | 1394 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_c2mos_2 | 0.7 | 0.4 | 1377 | 1378 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcxor_2 | 0.7 | 0.4 | 1398 | 1398 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_tspcr_1 | 0.6 | 0.3 | 1395 | 1395 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_etspc_2 | 0.6 | 0.3 | 1383 | 1383 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcs_2 | 0.6 | 0.4 | 1396 | 1397 | 0 |  | 0 |  | 0.6 | 0.3 |
| xor evf_tspcdiv45_1 | 0.6 | 0.5 | 1392 | 1392 | 0 |  | 0 |  |  |  |
| xor evf_c2mosnand_2 | 0.6 | 0.4 | 1380 | 1381 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_etspcf_1 | 0.6 | 0.4 | 1383 | 1384 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_inv_1 | 0.6 | 0.3 | 1389 | 1390 | 0 |  | 0 |  | 0.6 | 0.3 |
| xor evf_tspcr_2 | 0.5 | 0.3 | 1396 | 1396 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_tspcmux_2 | 0.5 | 0.4 | 1393 | 1394 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_c2mosxor_1 | 0.4 | 0.4 | 1381 | 1381 | 0 |  | 0 |  | 1.0 | 0.5 |
| xor evf_tspcnand_2 | 0.4 | 0.3 | 1394 | 1395 | 0 |  | 0 |  | 1.1 | 0.4 |
| xor evf_etspc_1 | 0.3 | 0.3 | 1382 | 1383 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcs_1 | 0.3 | 0.3 | 1396 | 1396 | 0 |  | 0 |  | 0.8 | 0.4 |
| rules block prbs31 | 0.2 | 0.2 | 1111 | 1111 | 0 |  | 0 |  |  |  |
| rules block ser8 | 0.1 | 0.1 | 1108 | 1108 | 0 |  | 0 |  | 0.1 | 0.1 |
| rules block allcells | 0.1 | 0.1 | 1108 | 1108 | 0 |  | 0 |  | 0.3 | 0.1 |
| rules block ser8div | 0.1 | 0.1 | 1111 | 1111 | 0 |  | 0 |  |  |  |
| rules block des8 | 0.1 | 0.1 | 1108 | 1108 | 0 |  | 0 |  | 0.1 | 0.1 |
| rules block prbs15 | 0.1 | 0.1 | 1111 | 1111 | 0 |  | 0 |  |  |  |
| rules block prbs7 | 0.0 | 0.0 | 907 | 907 | 0 |  | 0 |  | 0.1 | 0.0 |

Sum of the 171 stages: wall 5893 s, CPU 6044 s, 2760 ngspice runs, 3288077 accepted points.
