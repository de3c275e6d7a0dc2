# ==============================================================================
# config.toml - configuration of the results test case
# ==============================================================================

include = "tests/cases/results/limits.toml"

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
unit    = "count"
about   = "failed cases of the self-checking bench around the model"
corners = ["tt"]
reason  = "the logic bench runs the RTL against the model"
