# The budget cases of flow/gate_cases.sh: one stage by name, one pattern over two per-cell stages.
[budget.stage]
"regen x" = { sims = 10, points = 100 }
"bench-*" = { sims = 4, points = 40 }
