| block | flop | cells | energy/bit |
|---|---|---|---|
| demo | evf_demo_1 | 10 | 100.00 fJ |
| demo2 | evf_demo_1 | 12 | - |
