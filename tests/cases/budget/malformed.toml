# a budget without its accepted-point count (flow/gate_cases.sh budget-malformed)
[budget.stage]
"regen x" = { sims = 10 }
