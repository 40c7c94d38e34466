# make test stage times

Last run: 2026-12-16 07:51 UTC on 2 cores; wall time 3632 s (60 min); 478 passed, 31 failed.
Stages run in parallel (make -j), so their sum exceeds the wall time. Slowest 25:

| stage | seconds |
|---|---:|
| postlayout | 733.1 |
| orfs allcells evf_tspc_1 | 195.0 |
| drc block allcells | 174.7 |
| drc block des8 | 161.3 |
| orfs prbs7 evf_tspc_1 | 145.0 |
| cargo test | 142.2 |
| drc mixed | 123.9 |
| layout | 120.9 |
| schematic-evf_tspcxor_2 | 113.7 |
| orfs ser8 evf_tspc_1 | 109.8 |
| orfs des8 evf_tspc_1 | 105.1 |
| drc block prbs7 | 96.9 |
| drc block ser8 | 91.0 |
| schematic-evf_c2mosmux_2 | 71.7 |
| schematic-evf_c2mosxor_2 | 66.4 |
| schematic-evf_c2mosmux_1 | 62.9 |
| schematic-evf_c2mosxor_1 | 60.2 |
| schematic-evf_c2mosnand_2 | 55.5 |
| schematic-evf_c2mosnand_1 | 49.2 |
| damage drc m1space | 42.9 |
| schematic-evf_c2mos_2 | 41.9 |
| schematic-evf_tspcmux_2 | 41.5 |
| schematic-evf_etspcmux_2 | 38.5 |
| schematic-evf_etspcxor_2 | 37.6 |
| schematic-evf_tspcmux_1 | 36.5 |

Sum of all 149 stages: 5473 s.

Measured in a fresh clone of commit e2d722b (before the extracted prbs7 transient was added to
the gate) with `taskset -c 0,1` (JOBS=2), other work kept off those two cores: 3632 s, just over the 60-minute
budget. The 31 failures of that run were the dominance check started before extraction (fixed since: an
empty PEX_STAMP prerequisite) and the Liberty leakage digit that moved with Magic's capacitor order (fixed
since: canonical extraction order). The extracted prbs7 transient added since costs about 8 min on one core
(measured 451-485 s under load), so the gate as it stands is expected at roughly 60-68 min on 2 cores:
over budget. Largest costs on 2 cores: 65 kit DRC runs (2020 s of stage time), schematic benches (1185 s),
postlayout (733 s), ORFS (555 s).
