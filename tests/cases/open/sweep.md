## Primary target: energy per bit at clock-to-Q = 150.0 ps (tt, extracted)

| topology | E/bit at target fJ | fastest functional clk-Q ps | slowest envelope clk-Q ps | status |
|---|---:|---:|---:|---|
| evf_demo_1 | ≤ 20.0 | 100.0 | 140.0 | every point faster than the target: upper bound |
| evf_demo_2 | 30.0 | 100.0 | 200.0 | interpolated |
