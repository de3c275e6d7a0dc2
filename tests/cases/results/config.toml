# ==============================================================================
# config.toml - configuration of the results test case
# ==============================================================================

include = "tests/cases/results/limits.toml"

[[cell]]
name   = "tutrin_ring"
layout = "build/gds/tutrin_ring.gds"

[[bench]]
name = "ring"
deck = "tests/cases/results/ring.sp"

[[bench]]
name = "model"
command = "python3 -m tutrin.modelbench"
cell = ["tutrin_cp", "tutrin_ring"]

[[bench]]
name = "loop"
command = "python3 -m tutrin.loopbench"
cell = "tutrin_cp"

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
unit    = "count"
about   = "failed cases of the self-checking bench around the model"
corners = ["tt"]
reason  = "the logic bench runs the RTL against the model"
