# make test stage times

Last run: 2026-12-16 22:42 UTC on 2 cores; wall time 2496 s (41 min); 584 passed, 0 failed.
Stages run in parallel (make -j), so their sum exceeds the wall time; start/end in seconds since the run began. Slowest 25:

| stage | seconds | start s | end s |
|---|---:|---:|---:|
| regen-char | 1165.7 | 124 | 1290 |
| sta-tran-ss | 396.7 | 2035 | 2431 |
| tran block prbs7 evf_tspc_1 | 392.7 | 124 | 517 |
| sta-tran-tt | 343.7 | 1691 | 2034 |
| cargo test | 336.7 | 2091 | 2427 |
| liberty-test | 310.4 | 1395 | 1705 |
| orfs allcells evf_tspc_1 | 182.7 | 517 | 700 |
| postlayout | 121.8 | 1565 | 1687 |
| orfs ser8 evf_tspc_1 | 109.0 | 700 | 809 |
| drc block allcells | 93.4 | 892 | 985 |
| regen-retention | 86.4 | 1392 | 1478 |
| orfs des8 evf_tspc_1 | 81.4 | 809 | 890 |
| regen-char-pairs | 78.6 | 1290 | 1368 |
| drc block prbs7 | 70.9 | 1000 | 1071 |
| drc block ser8 | 70.1 | 1082 | 1152 |
| drc block des8 | 69.5 | 1164 | 1233 |
| drc mixed | 60.1 | 2428 | 2488 |
| cargo build | 55.7 | 0 | 56 |
| drc batch cells+arrays | 46.9 | 1264 | 1311 |
| dominance | 44.8 | 1506 | 1550 |
| sta-tran-damaged-setup | 36.5 | 2436 | 2473 |
| orfs prbs7 evf_tspc_1 | 34.1 | 65 | 100 |
| pex block prbs7 evf_tspc_1 | 24.3 | 100 | 124 |
| schematic-evf_c2mosxor_2 | 19.7 | 1831 | 1851 |
| schematic-evf_c2mosmux_2 | 19.6 | 1762 | 1782 |

Sum of all 136 stages: 4827 s.

Measured as a new machine would run it: a fresh clone of commit a64dab6, `HOME=$(mktemp -d) CI=true bash .ci/run
</dev/null` under `taskset -c 0,1` (JOBS=2), nothing else running: **2496 s, under the 60-minute budget**, 584
passed, 0 failed, all 17 damaged copies caught. Rust was Debian's cargo/rustc 1.85.1 (`.ci/run` installs the
package `cargo` when it is missing: tried separately with it removed) with the crates fetched into
build/cargo-home. What the setup/hold issue added: the STA-against-transient check (sta-tran-tt/ss; its three
damaged copies about 30 s), the mux states, finer brackets and the walk above the result in the
characterisation's regeneration; what it saved: regen-char starts at about 120 s (the extraction is made in the
first pass and regen-char is the first goal; it waited until 1564 s behind a prerequisite still being made on
make's first walk), so it overlaps the block flows. Commits after a64dab6 change only this file.
