# The specification reader's own case: a block whose stated clock comes from another key (period_from) and
# whose signoff STA runs in two modes (the generated clock's edges per mode). Variants of this file (a mode
# without edges, a build mode that is no mode, period_from naming a key that is no time) must stop the reader
# naming this file and the line (flow/gate_cases.sh).
[bench.demo]
input_period_ps = 500
ratio = 1.5

[block.demo]
clock_port = "clk"
note = "demo: a divided clock in two modes"
period_from = "bench.demo.input_period_ps"
input_transition_ns = 0.05
output_load_pf = 0.005
derate_early = 1.0
derate_late = 1.0
max_transition_ns = 0.125
max_capacitance_pf = 0.1
max_fanout = 8
inputs = [{ ports = "m", delay_ns = 0.1 }]
outputs = []
modes = ["m0", "m1"]
build_mode = "m0"

[[block.demo.generated_clocks]]
name = "half"
source_port = "clk"
edges = { m0 = [1, 5, 9], m1 = [1, 5, 11] }
pin = "u_div/Q"
before_cts = true
[[block.demo.generated_clocks]]
name = "quarter"
master_clock = "half"
source_pin = "u_div/Q"
edges = [3, 5, 7]
pin = "u_cnt/Q"
