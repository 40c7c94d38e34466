# make test stage times

Last run: 2026-12-18 12:09 UTC at bd8412e on 2 cores of 8 (AMD EPYC); wall time 3265 s (54 min); 764 passed, 0 failed.

Stages run in parallel (make -j), so their sums exceed the wall time. Wall and CPU seconds (user + system of every process the stage ran) are reported, never gated: they differ between machines. The gate's budget is a count, the same on every machine: the ngspice runs of a stage and their accepted transient time points, against `[budget.stage]` of spec/evalflop.toml (`make test` fails a stage over either; flow/budget.py). Start and end in seconds since the run began.

Before: the same stages in the run of reports/ci-stages-before.tsv (last stage ended 4576 s after the start; stage wall sum 8727 s, CPU sum 7828 s, 4066 ngspice runs, 3072124 accepted points).

CPU seconds of all the checks (every process of make test): 6226 s, of which 6113 s in the stages below.

| stage | wall s | CPU s | start s | end s | ngspice runs | budget | accepted points | budget | wall s before | CPU s before |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| sta-tran-tt | 666.4 | 954.5 | 1596 | 2262 | 460 | 470 | 529110 | 540000 | 908.2 | 939.6 |
| sta-tran-ss | 645.7 | 980.6 | 2263 | 2908 | 460 | 470 | 572122 | 590000 | 970.8 | 921.1 |
| cargo test | 389.7 | 160.2 | 2297 | 2686 | 0 |  | 0 |  | 602.9 | 280.4 |
| tran block prbs7 evf_tspc_1 | 335.4 | 273.2 | 213 | 549 | 1 | 1 | 8359 | 8600 | 679.8 | 462.7 |
| regen-divider | 327.8 | 425.3 | 2936 | 3264 | 55 | 57 | 142623 | 150000 |  |  |
| liberty-test | 312.9 | 386.8 | 1253 | 1566 | 354 | 370 | 277006 | 290000 | 466.8 | 511.7 |
| orfs rtlpipe evf_tspc_1 | 297.5 | 305.3 | 606 | 903 | 0 |  | 0 |  |  |  |
| orfs allcells evf_tspc_1 | 181.4 | 189.6 | 549 | 730 | 0 |  | 0 |  | 288.7 | 239.0 |
| drc block allcells | 162.4 | 75.0 | 2687 | 2849 | 0 |  | 0 |  | 228.8 | 88.2 |
| regen-char | 157.6 | 198.7 | 213 | 371 | 374 | 390 | 349050 | 360000 | 1708.6 | 2200.5 |
| drc block rtlpipe | 130.3 | 125.7 | 1018 | 1148 | 0 |  | 0 |  |  |  |
| drc mixed | 129.1 | 84.0 | 1312 | 1441 | 0 |  | 0 |  | 156.2 | 90.7 |
| orfs prbs15 evf_tspc_1 | 119.5 | 91.9 | 731 | 850 | 0 |  | 0 |  |  |  |
| drc block prbs31 | 119.1 | 71.2 | 2849 | 2968 | 0 |  | 0 |  |  |  |
| postlayout | 117.1 | 122.2 | 1577 | 1694 | 64 | 66 | 204254 | 210000 | 217.2 | 210.7 |
| orfs ser8 evf_tspc_1 | 113.1 | 112.4 | 415 | 528 | 0 |  | 0 |  | 147.1 | 106.8 |
| cargo build | 99.7 | 188.2 | 1 | 101 | 0 |  | 0 |  | 94.9 | 181.4 |
| orfs prbs31 evf_tspc_1 | 89.0 | 93.5 | 851 | 940 | 0 |  | 0 |  |  |  |
| orfs des8 evf_tspc_1 | 77.4 | 70.5 | 528 | 605 | 0 |  | 0 |  | 152.0 | 110.6 |
| drc block prbs15 | 64.1 | 61.6 | 1040 | 1105 | 0 |  | 0 |  |  |  |
| orfs prbs7 evf_tspc_1 | 63.2 | 70.5 | 121 | 184 | 0 |  | 0 |  | 61.9 | 69.3 |
| regen-retention | 61.0 | 61.9 | 1248 | 1309 | 170 | 180 | 33267 | 34000 | 143.8 | 141.8 |
| drc block prbs7 | 59.6 | 53.0 | 904 | 964 | 0 |  | 0 |  | 126.2 | 76.1 |
| drc block des8 | 51.7 | 49.6 | 972 | 1024 | 0 |  | 0 |  | 93.8 | 57.3 |
| dominance | 51.7 | 51.9 | 1505 | 1556 | 294 | 300 | 0 | 0 | 78.3 | 72.9 |
| drc block ser8 | 50.5 | 48.5 | 949 | 999 | 0 |  | 0 |  | 103.9 | 61.7 |
| drc batch cells+arrays | 49.9 | 48.8 | 1149 | 1199 | 0 |  | 0 |  | 68.0 | 39.8 |
| regen-char-pairs | 41.4 | 54.2 | 371 | 412 | 91 | 93 | 75850 | 78000 | 123.7 | 154.5 |
| schematic-evf_etspcnand_2 | 34.9 | 15.1 | 2037 | 2072 | 13 |  | 19325 |  | 20.7 | 13.3 |
| schematic-evf_etspcxor_1 | 31.0 | 11.9 | 2072 | 2104 | 13 |  | 19229 |  | 16.2 | 10.4 |
| footprint-cases | 30.9 | 20.2 | 3029 | 3060 | 0 |  | 0 |  |  |  |
| pex block prbs7 evf_tspc_1 | 29.3 | 29.3 | 184 | 213 | 0 |  | 0 |  | 42.5 | 42.4 |
| schematic-evf_etspcxor_2 | 28.5 | 12.1 | 2104 | 2132 | 13 |  | 19295 |  | 20.7 | 14.0 |
| schematic-evf_c2mos_1 | 26.6 | 12.5 | 1734 | 1761 | 6 |  | 19163 |  | 20.4 | 13.1 |
| schematic-evf_c2mosxor_1 | 26.2 | 10.8 | 1880 | 1906 | 6 |  | 19244 |  | 37.0 | 18.2 |
| schematic-evf_c2mosnand_2 | 25.2 | 10.7 | 1854 | 1880 | 6 |  | 19363 |  | 42.1 | 17.7 |
| schematic-evf_c2mosmux_2 | 24.7 | 12.7 | 1809 | 1834 | 6 |  | 19257 |  | 50.6 | 21.6 |
| schematic-evf_c2mos_2 | 24.1 | 11.8 | 1761 | 1785 | 6 |  | 19189 |  | 29.7 | 16.0 |
| pex | 23.8 | 22.5 | 121 | 145 | 0 |  | 0 |  | 21.4 | 20.1 |
| schematic-evf_c2mosmux_1 | 23.5 | 12.1 | 1785 | 1809 | 6 |  | 19244 |  | 44.8 | 19.3 |
| schematic-evf_c2mosxor_2 | 23.2 | 11.1 | 1906 | 1929 | 6 |  | 19274 |  | 47.4 | 19.4 |
| schematic-evf_tspcmux_2 | 22.7 | 9.1 | 2183 | 2206 | 6 |  | 19337 |  | 20.3 | 11.1 |
| schematic-evf_etspcmux_2 | 22.5 | 10.5 | 1996 | 2019 | 13 |  | 19363 |  | 15.1 | 10.5 |
| schematic-evf_c2mosnand_1 | 20.8 | 10.6 | 1834 | 1854 | 6 |  | 19158 |  | 36.3 | 15.9 |
| layout | 19.9 | 38.4 | 101 | 121 | 0 |  | 0 |  | 15.0 | 29.6 |
| schematic-evf_tspcmux_1 | 19.8 | 7.4 | 2163 | 2183 | 6 |  | 19296 |  | 19.4 | 11.5 |
| schematic-evf_etspcnand_1 | 18.6 | 9.1 | 2019 | 2037 | 13 |  | 19249 |  | 12.9 | 8.3 |
| schematic-evf_tspc_1 | 16.8 | 7.6 | 2132 | 2149 | 6 |  | 19280 |  | 12.0 | 7.7 |
| lvs block rtlpipe | 16.7 | 16.6 | 1024 | 1040 | 0 |  | 0 |  |  |  |
| schematic-evf_tspcr_1 | 15.8 | 6.5 | 2231 | 2247 | 13 |  | 19497 |  | 14.3 | 9.4 |
| schematic-evf_etspc_2 | 15.5 | 6.3 | 1940 | 1955 | 13 |  | 19278 |  | 25.5 | 11.0 |
| schematic-evf_etspcf_2 | 15.3 | 6.8 | 1967 | 1983 | 13 |  | 19437 |  | 13.8 | 9.3 |
| divider-check | 15.2 | 14.7 | 1489 | 1504 | 2 | 2 | 12828 | 14000 |  |  |
| schematic-evf_tspc_2 | 13.9 | 6.7 | 2149 | 2163 | 6 |  | 19257 |  | 12.1 | 8.6 |
| schematic-evf_etspcmux_1 | 13.3 | 7.0 | 1983 | 1996 | 13 |  | 19296 |  | 19.8 | 13.1 |
| schematic-evf_tspcnand_2 | 13.1 | 6.4 | 2218 | 2231 | 6 |  | 19403 |  | 16.5 | 11.5 |
| schematic-evf_tspcr_2 | 13.0 | 7.5 | 2247 | 2260 | 13 |  | 19449 |  | 20.3 | 12.9 |
| schematic-evf_tspcnand_1 | 12.3 | 5.6 | 2206 | 2218 | 6 |  | 19205 |  | 13.9 | 10.1 |
| schematic-evf_etspcf_1 | 12.2 | 5.5 | 1955 | 1967 | 13 |  | 19392 |  | 17.0 | 7.5 |
| damage drc m1space | 12.1 | 11.6 | 2969 | 2981 | 0 |  | 0 |  | 44.9 | 16.5 |
| schematic-evf_tspcxor_1 | 12.1 | 6.6 | 2275 | 2287 | 6 |  | 19229 |  | 23.5 | 11.8 |
| lvs block prbs31 | 11.0 | 10.3 | 2925 | 2936 | 0 |  | 0 |  |  |  |
| lvs block prbs15 | 10.5 | 9.9 | 1105 | 1115 | 0 |  | 0 |  |  |  |
| lvs block allcells | 10.3 | 9.7 | 1008 | 1018 | 0 |  | 0 |  | 18.4 | 11.9 |
| schematic-evf_etspc_1 | 10.3 | 5.3 | 1929 | 1939 | 13 |  | 19214 |  | 24.5 | 10.4 |
| schematic-evf_tspcs_2 | 10.2 | 5.1 | 2264 | 2275 | 6 |  | 19276 |  | 12.8 | 8.5 |
| schematic-evf_tspcxor_2 | 9.8 | 7.4 | 2287 | 2297 | 6 |  | 19360 |  | 22.7 | 12.4 |
| divider-damage mc-cut evf_tspcdiv45_1 | 9.3 | 7.3 | 3009 | 3018 | 1 |  | 6786 |  |  |  |
| lvs block prbs7 | 8.7 | 8.3 | 940 | 949 | 0 |  | 0 |  | 21.0 | 11.4 |
| lvs block des8 | 8.7 | 8.5 | 999 | 1008 | 0 |  | 0 |  | 19.4 | 11.0 |
| damage lvs cutvia | 8.0 | 4.0 | 2994 | 3002 | 0 |  | 0 |  | 21.1 | 4.9 |
| liberty-arc-check | 8.0 | 10.6 | 1572 | 1580 | 29 | 30 | 31349 | 32000 |  |  |
| lvs block ser8 | 7.9 | 7.5 | 964 | 972 | 0 |  | 0 |  | 19.4 | 10.7 |
| damage lvs swapdck | 7.6 | 4.0 | 2986 | 2994 | 0 |  | 0 |  | 16.7 | 6.4 |
| divider-damage mc-swap evf_tspcdiv45_1 | 7.2 | 7.2 | 3018 | 3026 | 1 |  | 6627 |  |  |  |
| lvs evf_tspcxor_2 | 6.4 | 4.3 | 1247 | 1253 | 0 |  | 0 |  | 8.3 | 5.9 |
| damage lvs swapsd0 | 6.2 | 3.9 | 1470 | 1476 | 0 |  | 0 |  | 14.7 | 7.4 |
| damage lvs cutnode | 6.2 | 3.4 | 1461 | 1467 | 0 |  | 0 |  | 15.6 | 6.8 |
| lvs evf_c2mosnand_2 | 6.1 | 5.5 | 1175 | 1181 | 0 |  | 0 |  | 10.9 | 5.4 |
| lvs evf_etspc_2 | 6.0 | 6.0 | 1198 | 1204 | 0 |  | 0 |  | 4.6 | 4.3 |
| lvs evf_c2mosxor_2 | 6.0 | 5.8 | 1187 | 1193 | 0 |  | 0 |  | 6.4 | 5.4 |
| lvs evf_c2mosmux_2 | 5.8 | 5.7 | 1164 | 1170 | 0 |  | 0 |  | 9.8 | 5.2 |
| orfs planted rtlpipe no-dont-use | 5.6 | 4.2 | 1563 | 1569 | 0 |  | 0 |  |  |  |
| lvs evf_c2mosnand_1 | 5.6 | 5.4 | 1170 | 1175 | 0 |  | 0 |  | 9.0 | 5.7 |
| lvs evf_tspcs_2 | 5.6 | 5.6 | 1242 | 1247 | 0 |  | 0 |  | 6.1 | 6.0 |
| lvs evf_c2mos_2 | 5.4 | 5.3 | 1153 | 1159 | 0 |  | 0 |  | 8.1 | 5.2 |
| damage lvs nocont | 5.2 | 4.0 | 2981 | 2986 | 0 |  | 0 |  | 21.3 | 7.2 |
| lvs evf_etspcnand_1 | 5.2 | 5.1 | 1209 | 1214 | 0 |  | 0 |  | 6.6 | 5.6 |
| lvs evf_etspcf_1 | 5.2 | 5.1 | 1199 | 1204 | 0 |  | 0 |  | 5.3 | 5.2 |
| lvs evf_tspcr_1 | 5.1 | 4.8 | 1233 | 1238 | 0 |  | 0 |  | 5.5 | 5.2 |
| lvs evf_c2mosxor_1 | 5.1 | 4.9 | 1181 | 1187 | 0 |  | 0 |  | 9.3 | 5.4 |
| lvs evf_etspc_1 | 5.0 | 4.8 | 1193 | 1197 | 0 |  | 0 |  | 4.6 | 4.6 |
| lvs evf_etspcmux_1 | 5.0 | 4.9 | 1204 | 1209 | 0 |  | 0 |  | 5.9 | 4.7 |
| lvs evf_c2mosmux_1 | 4.9 | 4.8 | 1159 | 1164 | 0 |  | 0 |  | 10.0 | 6.1 |
| damage sim swapsd0 | 4.8 | 2.4 | 3003 | 3007 | 1 |  | 3470 |  | 12.6 | 4.5 |
| lvs evf_tspcs_1 | 4.7 | 4.6 | 1238 | 1243 | 0 |  | 0 |  | 5.9 | 5.5 |
| lvs evf_c2mos_1 | 4.6 | 4.2 | 1149 | 1153 | 0 |  | 0 |  | 7.5 | 4.9 |
| lvs evf_etspcnand_2 | 4.4 | 4.3 | 1212 | 1216 | 0 |  | 0 |  | 6.0 | 5.0 |
| sta-tran-damaged-flip | 4.4 | 5.9 | 2915 | 2920 | 4 |  | 5229 |  | 10.2 | 10.2 |
| lvs evf_tspcnand_2 | 4.4 | 4.3 | 1233 | 1237 | 0 |  | 0 |  | 6.1 | 6.0 |
| lvs evf_tspcr_2 | 4.4 | 4.1 | 1237 | 1242 | 0 |  | 0 |  | 6.1 | 6.0 |
| schematic-evf_tspcs_1 | 4.4 | 4.0 | 2260 | 2264 | 6 |  | 19194 |  | 8.8 | 5.8 |
| lvs evf_etspcf_2 | 4.3 | 4.2 | 1204 | 1208 | 0 |  | 0 |  | 4.5 | 4.2 |
| lvs evf_etspcxor_2 | 4.2 | 4.2 | 1216 | 1221 | 0 |  | 0 |  | 5.1 | 5.0 |
| lvs evf_tspcmux_2 | 4.2 | 4.0 | 1229 | 1233 | 0 |  | 0 |  | 6.6 | 4.9 |
| lvs evf_tspc_1 | 4.2 | 4.0 | 1221 | 1225 | 0 |  | 0 |  | 6.4 | 5.8 |
| lvs evf_etspcmux_2 | 4.0 | 3.8 | 1208 | 1212 | 0 |  | 0 |  | 6.7 | 5.0 |
| lvs evf_tspcxor_1 | 4.0 | 4.0 | 1243 | 1247 | 0 |  | 0 |  | 6.3 | 5.9 |
| lvs evf_tspc_2 | 3.9 | 3.9 | 1222 | 1226 | 0 |  | 0 |  | 6.4 | 5.0 |
| lvs evf_tspcmux_1 | 3.7 | 3.6 | 1226 | 1229 | 0 |  | 0 |  | 8.8 | 6.2 |
| lvs evf_tspcnand_1 | 3.7 | 3.7 | 1229 | 1233 | 0 |  | 0 |  | 5.1 | 4.7 |
| lvs evf_etspcxor_1 | 3.7 | 3.7 | 1214 | 1218 | 0 |  | 0 |  | 4.7 | 4.6 |
| lvs evf_inv_1 | 3.6 | 3.4 | 1218 | 1222 | 0 |  | 0 |  | 6.0 | 5.6 |
| lvs evf_tspcdiv45_1 | 3.6 | 3.6 | 1225 | 1228 | 0 |  | 0 |  |  |  |
| footprint-check | 3.2 | 3.0 | 3026 | 3029 | 0 |  | 0 |  |  |  |
| sta-tran-damaged-setup | 3.0 | 3.4 | 2912 | 2915 | 1 |  | 704 |  | 55.0 | 55.3 |
| rules block rtlpipe | 2.9 | 2.9 | 1136 | 1139 | 0 |  | 0 |  |  |  |
| sta-tran-damaged-swap | 2.8 | 3.9 | 2909 | 2912 | 4 |  | 4985 |  | 5.6 | 5.6 |
| sta-tran-damaged-table-min | 2.7 | 3.5 | 2922 | 2925 | 3 |  | 3535 |  |  |  |
| damage dominance | 2.2 | 2.2 | 1559 | 1562 | 14 | 15 | 0 | 0 |  |  |
| damage sim cutnode | 1.9 | 1.2 | 1468 | 1470 | 1 |  | 3145 |  | 4.0 | 2.0 |
| sta-tran-damaged-swap-slew | 1.9 | 2.4 | 2920 | 2922 | 2 |  | 2338 |  |  |  |
| template | 0.7 | 0.4 | 1311 | 1312 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_tspcs_2 | 0.6 | 0.3 | 1457 | 1457 | 0 |  | 0 |  | 0.6 | 0.3 |
| xor evf_c2mos_2 | 0.6 | 0.3 | 1442 | 1442 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_c2mosmux_2 | 0.6 | 0.3 | 1443 | 1443 | 0 |  | 0 |  | 0.9 | 0.5 |
| xor evf_c2mos_1 | 0.6 | 0.3 | 1441 | 1442 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcmux_2 | 0.5 | 0.3 | 1453 | 1454 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_c2mosnand_1 | 0.5 | 0.2 | 1443 | 1444 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcr_1 | 0.5 | 0.2 | 1455 | 1456 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_tspcnand_1 | 0.5 | 0.3 | 1454 | 1455 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_c2mosnand_2 | 0.5 | 0.3 | 1444 | 1444 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_etspcf_1 | 0.5 | 0.3 | 1447 | 1447 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_etspcmux_2 | 0.5 | 0.3 | 1448 | 1449 | 0 |  | 0 |  | 0.8 | 0.3 |
| xor evf_c2mosxor_2 | 0.5 | 0.3 | 1445 | 1446 | 0 |  | 0 |  | 0.9 | 0.5 |
| xor evf_tspc_2 | 0.5 | 0.3 | 1452 | 1452 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_tspcxor_2 | 0.5 | 0.2 | 1458 | 1458 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_etspc_1 | 0.5 | 0.3 | 1446 | 1446 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcmux_1 | 0.5 | 0.3 | 1453 | 1453 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_etspcxor_1 | 0.5 | 0.3 | 1450 | 1450 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_etspcxor_2 | 0.5 | 0.3 | 1450 | 1451 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_tspcdiv45_1 | 0.5 | 0.3 | 1452 | 1453 | 0 |  | 0 |  |  |  |
| xor evf_tspcs_1 | 0.5 | 0.2 | 1456 | 1457 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspc_1 | 0.5 | 0.3 | 1451 | 1452 | 0 |  | 0 |  | 1.1 | 0.4 |
| xor evf_etspcnand_1 | 0.5 | 0.3 | 1449 | 1449 | 0 |  | 0 |  | 1.1 | 0.4 |
| xor evf_tspcxor_1 | 0.5 | 0.2 | 1457 | 1458 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcr_2 | 0.5 | 0.2 | 1456 | 1456 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_etspcmux_1 | 0.5 | 0.3 | 1448 | 1448 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_tspcnand_2 | 0.5 | 0.3 | 1455 | 1455 | 0 |  | 0 |  | 1.1 | 0.4 |
| xor evf_etspc_2 | 0.5 | 0.3 | 1446 | 1447 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_c2mosxor_1 | 0.5 | 0.3 | 1444 | 1445 | 0 |  | 0 |  | 1.0 | 0.5 |
| xor evf_c2mosmux_1 | 0.5 | 0.3 | 1442 | 1443 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_etspcnand_2 | 0.4 | 0.2 | 1449 | 1450 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_inv_1 | 0.4 | 0.2 | 1451 | 1451 | 0 |  | 0 |  | 0.6 | 0.3 |
| rules block prbs31 | 0.2 | 0.2 | 1139 | 1139 | 0 |  | 0 |  |  |  |
| xor evf_etspcf_2 | 0.2 | 0.2 | 1447 | 1448 | 0 |  | 0 |  | 0.9 | 0.3 |
| rules block allcells | 0.2 | 0.2 | 1136 | 1136 | 0 |  | 0 |  | 0.3 | 0.1 |
| rules block ser8 | 0.1 | 0.1 | 1135 | 1136 | 0 |  | 0 |  | 0.1 | 0.1 |
| rules block des8 | 0.1 | 0.1 | 1136 | 1136 | 0 |  | 0 |  | 0.1 | 0.1 |
| rules block prbs15 | 0.1 | 0.1 | 1139 | 1139 | 0 |  | 0 |  |  |  |
| rules block prbs7 | 0.0 | 0.0 | 904 | 904 | 0 |  | 0 |  | 0.1 | 0.0 |

Sum of the 161 stages: wall 5992 s, CPU 6113 s, 2650 ngspice runs, 2851390 accepted points.
