# make test stage times

Last run: 2026-12-16 05:24 UTC on 8 cores; wall time 1265 s (21 min); 493 passed, 16 failed.
Stages run in parallel (make -j), so their sum exceeds the wall time. Slowest 25:

| stage | seconds |
|---|---:|
| schematic-evf_c2mosxor_2 | 439.6 |
| schematic-evf_c2mosxor_1 | 390.4 |
| orfs allcells evf_tspc_1 | 304.0 |
| schematic-evf_c2mosmux_2 | 299.3 |
| orfs ser8 evf_tspc_1 | 294.4 |
| orfs des8 evf_tspc_1 | 294.1 |
| orfs prbs7 evf_tspc_1 | 292.5 |
| drc mixed | 287.7 |
| schematic-evf_etspcxor_2 | 263.1 |
| schematic-evf_c2mosmux_1 | 261.9 |
| schematic-evf_etspcmux_2 | 250.3 |
| schematic-evf_c2mosnand_2 | 249.0 |
| schematic-evf_etspcnand_2 | 231.0 |
| schematic-evf_etspcxor_1 | 230.2 |
| schematic-evf_tspcmux_1 | 224.9 |
| schematic-evf_tspcmux_2 | 215.1 |
| schematic-evf_tspc_2 | 213.2 |
| schematic-evf_c2mos_2 | 211.5 |
| schematic-evf_c2mosnand_1 | 206.0 |
| schematic-evf_etspcmux_1 | 198.3 |
| schematic-evf_tspc_1 | 177.3 |
| schematic-evf_tspcnand_2 | 176.5 |
| schematic-evf_etspcnand_1 | 176.1 |
| schematic-evf_tspcnand_1 | 174.9 |
| schematic-evf_c2mos_1 | 171.6 |

Sum of all 142 stages: 8902 s.
