# make test stage times

Last run: 2026-12-17 17:50 UTC at 287305f on 2 cores of 8 (AMD EPYC); wall time 3062 s (51 min); 611 passed, 32 failed.

Stages run in parallel (make -j), so their sums exceed the wall time. Wall and CPU seconds (user + system of every process the stage ran) are reported, never gated: they differ between machines. The gate's budget is a count, the same on every machine: the ngspice runs of a stage and their accepted transient time points, against `[budget.stage]` of spec/evalflop.toml (`make test` fails a stage over either; flow/budget.py). Start and end in seconds since the run began.

Before: the same stages in the run of reports/ci-stages-before.tsv (last stage ended 4576 s after the start; stage wall sum 8727 s, CPU sum 7828 s, 4066 ngspice runs, 3072124 accepted points).

CPU seconds of all the checks (every process of make test): 6036 s, of which 5970 s in the stages below.

| stage | wall s | CPU s | start s | end s | ngspice runs | budget | accepted points | budget | wall s before | CPU s before |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| regen-char | 1365.1 | 1773.0 | 169 | 1534 | 1634 | 1700 | 810791 | 830000 | 1708.6 | 2200.5 |
| sta-tran-tt | 504.1 | 642.7 | 2018 | 2522 | 326 | 340 | 343745 | 360000 | 908.2 | 939.6 |
| sta-tran-ss | 502.9 | 717.1 | 2522 | 3025 | 352 | 360 | 370780 | 380000 | 970.8 | 921.1 |
| tran block prbs7 evf_tspc_1 | 466.5 | 322.8 | 169 | 635 | 1 | 1 | 8359 | 8600 | 679.8 | 462.7 |
| cargo test | 316.9 | 173.6 | 2557 | 2874 | 0 |  | 0 |  | 602.9 | 280.4 |
| liberty-test | 311.7 | 390.3 | 1694 | 2006 | 354 | 370 | 277006 | 290000 | 466.8 | 511.7 |
| orfs allcells evf_tspc_1 | 290.6 | 243.8 | 888 | 1179 | 0 |  | 0 |  | 288.7 | 239.0 |
| orfs ser8 evf_tspc_1 | 132.3 | 90.9 | 638 | 771 | 0 |  | 0 |  | 147.1 | 106.8 |
| postlayout | 127.6 | 129.4 | 2006 | 2134 | 64 | 66 | 204254 | 210000 | 217.2 | 210.7 |
| drc block prbs7 | 126.1 | 73.8 | 1181 | 1307 | 0 |  | 0 |  | 126.2 | 76.1 |
| drc mixed | 123.5 | 75.5 | 1757 | 1880 | 0 |  | 0 |  | 156.2 | 90.7 |
| orfs des8 evf_tspc_1 | 117.0 | 77.9 | 771 | 888 | 0 |  | 0 |  | 152.0 | 110.6 |
| drc block allcells | 95.5 | 63.9 | 2874 | 2970 | 0 |  | 0 |  | 228.8 | 88.2 |
| regen-char-pairs | 85.6 | 121.7 | 1534 | 1620 | 177 | 190 | 103609 | 110000 | 123.7 | 154.5 |
| drc block ser8 | 85.5 | 53.8 | 1325 | 1411 | 0 |  | 0 |  | 103.9 | 61.7 |
| drc block des8 | 75.8 | 48.5 | 1428 | 1504 | 0 |  | 0 |  | 93.8 | 57.3 |
| cargo build | 73.2 | 136.3 | 0 | 73 | 0 |  | 0 |  | 94.9 | 181.4 |
| regen-retention | 67.9 | 68.8 | 1688 | 1756 | 170 | 180 | 33267 | 34000 | 143.8 | 141.8 |
| drc batch cells+arrays | 63.2 | 37.6 | 1556 | 1620 | 0 |  | 0 |  | 68.0 | 39.8 |
| dominance | 56.3 | 56.5 | 1929 | 1985 | 294 | 300 | 0 | 0 | 78.3 | 72.9 |
| orfs prbs7 evf_tspc_1 | 54.8 | 60.1 | 85 | 140 | 0 |  | 0 |  | 61.9 | 69.3 |
| pex block prbs7 evf_tspc_1 | 28.4 | 28.4 | 140 | 169 | 0 |  | 0 |  | 42.5 | 42.4 |
| sta-tran-damaged-setup | 25.8 | 47.7 | 3030 | 3056 | 26 |  | 27395 |  | 55.0 | 55.3 |
| damage drc m1space | 25.2 | 12.2 | 2971 | 2996 | 0 |  | 0 |  | 44.9 | 16.5 |
| schematic-evf_c2mosmux_2 | 24.7 | 12.4 | 2204 | 2229 | 6 |  | 19257 |  | 50.6 | 21.6 |
| schematic-evf_c2mos_2 | 21.2 | 10.6 | 2163 | 2184 | 6 |  | 19189 |  | 29.7 | 16.0 |
| schematic-evf_c2mosnand_2 | 20.6 | 10.3 | 2240 | 2260 | 6 |  | 19363 |  | 42.1 | 17.7 |
| schematic-evf_c2mosmux_1 | 20.3 | 11.7 | 2184 | 2204 | 6 |  | 19244 |  | 44.8 | 19.3 |
| schematic-evf_etspcnand_2 | 18.6 | 9.3 | 2375 | 2393 | 13 |  | 19325 |  | 20.7 | 13.3 |
| lvs block prbs7 | 17.8 | 9.9 | 1307 | 1325 | 0 |  | 0 |  | 21.0 | 11.4 |
| lvs block ser8 | 17.6 | 9.9 | 1411 | 1428 | 0 |  | 0 |  | 19.4 | 10.7 |
| pex | 17.2 | 16.0 | 85 | 103 | 0 |  | 0 |  | 21.4 | 20.1 |
| schematic-evf_etspcmux_2 | 17.2 | 9.0 | 2343 | 2360 | 13 |  | 19363 |  | 15.1 | 10.5 |
| schematic-evf_tspcmux_2 | 15.7 | 9.6 | 2450 | 2465 | 6 |  | 19337 |  | 20.3 | 11.1 |
| schematic-evf_tspcr_2 | 15.1 | 7.8 | 2505 | 2520 | 13 |  | 19449 |  | 20.3 | 12.9 |
| schematic-evf_c2mosxor_2 | 15.1 | 12.5 | 2272 | 2287 | 6 |  | 19274 |  | 47.4 | 19.4 |
| schematic-evf_tspcnand_2 | 15.1 | 7.5 | 2478 | 2493 | 6 |  | 19403 |  | 16.5 | 11.5 |
| lvs block allcells | 14.9 | 11.0 | 1517 | 1532 | 0 |  | 0 |  | 18.4 | 11.9 |
| schematic-evf_etspcmux_1 | 14.7 | 7.4 | 2328 | 2343 | 13 |  | 19296 |  | 19.8 | 13.1 |
| schematic-evf_etspcnand_1 | 14.5 | 7.3 | 2360 | 2375 | 13 |  | 19249 |  | 12.9 | 8.3 |
| schematic-evf_etspcxor_2 | 13.6 | 9.1 | 2403 | 2416 | 13 |  | 19295 |  | 20.7 | 14.0 |
| schematic-evf_tspc_2 | 13.6 | 6.8 | 2423 | 2437 | 6 |  | 19257 |  | 12.1 | 8.6 |
| lvs block des8 | 13.3 | 8.5 | 1504 | 1517 | 0 |  | 0 |  | 19.4 | 11.0 |
| schematic-evf_tspcmux_1 | 12.5 | 7.7 | 2437 | 2450 | 6 |  | 19296 |  | 19.4 | 11.5 |
| schematic-evf_tspcnand_1 | 12.4 | 6.2 | 2465 | 2478 | 6 |  | 19205 |  | 13.9 | 10.1 |
| schematic-evf_tspcxor_1 | 12.1 | 6.8 | 2537 | 2549 | 6 |  | 19229 |  | 23.5 | 11.8 |
| layout | 12.0 | 23.7 | 73 | 85 | 0 |  | 0 |  | 15.0 | 29.6 |
| liberty-arc-check | 12.0 | 12.4 | 2001 | 2013 | 29 | 30 | 31349 | 32000 |  |  |
| schematic-evf_c2mosxor_1 | 11.9 | 11.0 | 2260 | 2272 | 6 |  | 19244 |  | 37.0 | 18.2 |
| schematic-evf_tspcr_1 | 11.8 | 6.6 | 2493 | 2505 | 13 |  | 19497 |  | 14.3 | 9.4 |
| schematic-evf_etspc_1 | 11.3 | 5.7 | 2287 | 2299 | 13 |  | 19214 |  | 24.5 | 10.4 |
| schematic-evf_etspc_2 | 10.9 | 7.0 | 2299 | 2310 | 13 |  | 19278 |  | 25.5 | 11.0 |
| schematic-evf_c2mos_1 | 10.7 | 9.7 | 2152 | 2163 | 6 |  | 19163 |  | 20.4 | 13.1 |
| schematic-evf_tspcs_2 | 10.7 | 5.4 | 2526 | 2537 | 6 |  | 19276 |  | 12.8 | 8.5 |
| schematic-evf_etspcf_2 | 10.7 | 7.1 | 2318 | 2328 | 13 |  | 19437 |  | 13.8 | 9.3 |
| schematic-evf_c2mosnand_1 | 10.6 | 8.8 | 2229 | 2240 | 6 |  | 19158 |  | 36.3 | 15.9 |
| schematic-evf_etspcxor_1 | 9.3 | 8.2 | 2394 | 2403 | 13 |  | 19229 |  | 16.2 | 10.4 |
| damage lvs cutvia | 8.4 | 4.1 | 3012 | 3020 | 0 |  | 0 |  | 21.1 | 4.9 |
| lvs evf_tspcxor_2 | 8.3 | 5.9 | 1686 | 1694 | 0 |  | 0 |  | 8.3 | 5.9 |
| schematic-evf_tspcxor_2 | 8.2 | 7.8 | 2549 | 2557 | 6 |  | 19360 |  | 22.7 | 12.4 |
| schematic-evf_etspcf_1 | 8.0 | 6.0 | 2310 | 2318 | 13 |  | 19392 |  | 17.0 | 7.5 |
| damage lvs nocont | 7.9 | 3.9 | 2996 | 3004 | 0 |  | 0 |  | 21.3 | 7.2 |
| damage lvs swapdck | 7.6 | 4.1 | 3004 | 3012 | 0 |  | 0 |  | 16.7 | 6.4 |
| damage lvs cutnode | 7.4 | 4.2 | 1900 | 1907 | 0 |  | 0 |  | 15.6 | 6.8 |
| schematic-evf_tspc_1 | 6.7 | 5.1 | 2417 | 2423 | 6 |  | 19280 |  | 12.0 | 7.7 |
| damage lvs swapsd0 | 6.1 | 4.0 | 1911 | 1917 | 0 |  | 0 |  | 14.7 | 7.4 |
| schematic-evf_tspcs_1 | 6.0 | 4.2 | 2520 | 2526 | 6 |  | 19194 |  | 8.8 | 5.8 |
| lvs evf_tspcxor_1 | 5.7 | 5.4 | 1682 | 1688 | 0 |  | 0 |  | 6.3 | 5.9 |
| sta-tran-damaged-flip | 5.6 | 8.8 | 3056 | 3062 | 5 |  | 5253 |  | 10.2 | 10.2 |
| lvs evf_tspcr_1 | 5.4 | 5.2 | 1671 | 1676 | 0 |  | 0 |  | 5.5 | 5.2 |
| lvs evf_tspcs_1 | 5.4 | 5.4 | 1677 | 1682 | 0 |  | 0 |  | 5.9 | 5.5 |
| lvs evf_tspcs_2 | 5.2 | 4.9 | 1681 | 1686 | 0 |  | 0 |  | 6.1 | 6.0 |
| lvs evf_etspc_2 | 5.1 | 4.7 | 1637 | 1642 | 0 |  | 0 |  | 4.6 | 4.3 |
| lvs evf_etspcnand_1 | 5.1 | 5.1 | 1648 | 1654 | 0 |  | 0 |  | 6.6 | 5.6 |
| lvs evf_etspcxor_2 | 5.1 | 5.1 | 1654 | 1659 | 0 |  | 0 |  | 5.1 | 5.0 |
| lvs evf_tspcr_2 | 5.0 | 5.0 | 1676 | 1681 | 0 |  | 0 |  | 6.1 | 6.0 |
| lvs evf_tspcnand_2 | 4.7 | 4.5 | 1671 | 1676 | 0 |  | 0 |  | 6.1 | 6.0 |
| lvs evf_inv_1 | 4.7 | 4.6 | 1658 | 1663 | 0 |  | 0 |  | 6.0 | 5.6 |
| lvs evf_tspcmux_2 | 4.6 | 4.6 | 1666 | 1671 | 0 |  | 0 |  | 6.6 | 4.9 |
| damage sim swapsd0 | 4.6 | 3.7 | 3021 | 3026 | 1 |  | 3470 |  | 12.6 | 4.5 |
| sta-tran-damaged-swap | 4.6 | 6.1 | 3026 | 3030 | 5 |  | 5258 |  | 5.6 | 5.6 |
| lvs evf_etspcxor_1 | 4.5 | 4.4 | 1653 | 1658 | 0 |  | 0 |  | 4.7 | 4.6 |
| lvs evf_c2mosnand_2 | 4.5 | 4.5 | 1628 | 1633 | 0 |  | 0 |  | 10.9 | 5.4 |
| lvs evf_c2mosmux_1 | 4.4 | 4.3 | 1624 | 1628 | 0 |  | 0 |  | 10.0 | 6.1 |
| lvs evf_c2mosnand_1 | 4.4 | 4.1 | 1628 | 1632 | 0 |  | 0 |  | 9.0 | 5.7 |
| lvs evf_c2mosxor_1 | 4.2 | 4.1 | 1632 | 1636 | 0 |  | 0 |  | 9.3 | 5.4 |
| lvs evf_etspc_1 | 4.2 | 4.0 | 1636 | 1641 | 0 |  | 0 |  | 4.6 | 4.6 |
| lvs evf_tspcnand_1 | 4.1 | 3.9 | 1667 | 1671 | 0 |  | 0 |  | 5.1 | 4.7 |
| lvs evf_c2mosxor_2 | 4.1 | 3.8 | 1633 | 1637 | 0 |  | 0 |  | 6.4 | 5.4 |
| lvs evf_tspc_1 | 4.1 | 4.1 | 1659 | 1663 | 0 |  | 0 |  | 6.4 | 5.8 |
| lvs evf_tspcmux_1 | 4.1 | 4.1 | 1663 | 1667 | 0 |  | 0 |  | 8.8 | 6.2 |
| lvs evf_etspcf_1 | 4.0 | 3.9 | 1641 | 1645 | 0 |  | 0 |  | 5.3 | 5.2 |
| lvs evf_c2mosmux_2 | 4.0 | 3.7 | 1624 | 1628 | 0 |  | 0 |  | 9.8 | 5.2 |
| lvs evf_etspcf_2 | 4.0 | 3.7 | 1642 | 1646 | 0 |  | 0 |  | 4.5 | 4.2 |
| lvs evf_c2mos_2 | 4.0 | 3.7 | 1620 | 1624 | 0 |  | 0 |  | 8.1 | 5.2 |
| lvs evf_etspcnand_2 | 3.9 | 3.9 | 1649 | 1653 | 0 |  | 0 |  | 6.0 | 5.0 |
| lvs evf_c2mos_1 | 3.9 | 3.7 | 1620 | 1624 | 0 |  | 0 |  | 7.5 | 4.9 |
| lvs evf_etspcmux_1 | 3.8 | 3.7 | 1645 | 1648 | 0 |  | 0 |  | 5.9 | 4.7 |
| lvs evf_tspc_2 | 3.8 | 3.8 | 1663 | 1666 | 0 |  | 0 |  | 6.4 | 5.0 |
| lvs evf_etspcmux_2 | 3.7 | 3.6 | 1646 | 1649 | 0 |  | 0 |  | 6.7 | 5.0 |
| damage sim cutnode | 2.5 | 1.2 | 1908 | 1911 | 1 |  | 3145 |  | 4.0 | 2.0 |
| damage dominance | 2.3 | 2.2 | 1988 | 1990 | 14 | 15 | 0 | 0 |  |  |
| xor evf_c2mosxor_2 | 0.8 | 0.4 | 1884 | 1885 | 0 |  | 0 |  | 0.9 | 0.5 |
| template | 0.7 | 0.3 | 1756 | 1757 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_tspcxor_2 | 0.6 | 0.3 | 1896 | 1897 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_tspcmux_1 | 0.6 | 0.3 | 1892 | 1892 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_c2mos_1 | 0.5 | 0.3 | 1880 | 1881 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcnand_2 | 0.5 | 0.3 | 1893 | 1894 | 0 |  | 0 |  | 1.1 | 0.4 |
| xor evf_etspcf_1 | 0.5 | 0.3 | 1886 | 1886 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_c2mosxor_1 | 0.5 | 0.3 | 1884 | 1884 | 0 |  | 0 |  | 1.0 | 0.5 |
| xor evf_etspcmux_2 | 0.5 | 0.3 | 1888 | 1888 | 0 |  | 0 |  | 0.8 | 0.3 |
| xor evf_tspcr_1 | 0.5 | 0.3 | 1894 | 1894 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_etspcf_2 | 0.5 | 0.3 | 1886 | 1887 | 0 |  | 0 |  | 0.9 | 0.3 |
| xor evf_etspc_2 | 0.5 | 0.3 | 1885 | 1886 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_c2mosnand_2 | 0.5 | 0.3 | 1883 | 1883 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_etspcmux_1 | 0.5 | 0.3 | 1887 | 1888 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_c2mosnand_1 | 0.5 | 0.3 | 1882 | 1883 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_c2mosmux_2 | 0.5 | 0.3 | 1882 | 1882 | 0 |  | 0 |  | 0.9 | 0.5 |
| xor evf_tspcs_1 | 0.5 | 0.3 | 1895 | 1895 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_etspcnand_1 | 0.5 | 0.3 | 1888 | 1889 | 0 |  | 0 |  | 1.1 | 0.4 |
| xor evf_etspcxor_1 | 0.5 | 0.2 | 1889 | 1890 | 0 |  | 0 |  | 0.7 | 0.3 |
| xor evf_tspcr_2 | 0.5 | 0.3 | 1894 | 1895 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_tspcnand_1 | 0.5 | 0.3 | 1893 | 1893 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_inv_1 | 0.5 | 0.2 | 1890 | 1891 | 0 |  | 0 |  | 0.6 | 0.3 |
| xor evf_tspc_2 | 0.5 | 0.3 | 1891 | 1892 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_etspcxor_2 | 0.5 | 0.3 | 1890 | 1890 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_tspcxor_1 | 0.5 | 0.3 | 1896 | 1896 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_c2mosmux_1 | 0.5 | 0.3 | 1881 | 1882 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_tspc_1 | 0.4 | 0.2 | 1891 | 1891 | 0 |  | 0 |  | 1.1 | 0.4 |
| xor evf_tspcmux_2 | 0.4 | 0.3 | 1892 | 1893 | 0 |  | 0 |  | 0.7 | 0.4 |
| xor evf_c2mos_2 | 0.3 | 0.3 | 1881 | 1881 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_etspcnand_2 | 0.3 | 0.2 | 1889 | 1889 | 0 |  | 0 |  | 0.9 | 0.4 |
| xor evf_etspc_1 | 0.3 | 0.2 | 1885 | 1885 | 0 |  | 0 |  | 0.8 | 0.4 |
| xor evf_tspcs_2 | 0.3 | 0.3 | 1895 | 1896 | 0 |  | 0 |  | 0.6 | 0.3 |
| rules block allcells | 0.2 | 0.1 | 1545 | 1545 | 0 |  | 0 |  | 0.3 | 0.1 |
| rules block des8 | 0.1 | 0.1 | 1545 | 1545 | 0 |  | 0 |  | 0.1 | 0.1 |
| rules block ser8 | 0.1 | 0.1 | 1544 | 1545 | 0 |  | 0 |  | 0.1 | 0.1 |
| rules block prbs7 | 0.1 | 0.0 | 1180 | 1180 | 0 |  | 0 |  | 0.1 | 0.0 |

Sum of the 138 stages: wall 5845 s, CPU 5970 s, 3717 ngspice runs, 2806434 accepted points.
