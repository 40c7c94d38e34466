# a datasheet with two gaps (the open-list check's cases, flow/gate_cases.sh)

## evf_demo_1

| figure | tt | ss |
|---|---:|---:|
| clock-to-Q rise / fall (ps) | 100.0 / 120.0 | 150.0 / 180.0 |
| setup D rise / D fall (ps) | 50.0 / 40.0 | - / 60.0 |

Lowest clock rate that keeps state: **-** at mos_ss 1.08 V 125 C; - at mos_ff 1.32 V 125 C.
