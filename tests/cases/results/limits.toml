# ==============================================================================
# limits.toml - specification rows of the results test case
# ==============================================================================

kind = "models"
kit  = "sky130"

[[spec]]
name   = "range_high"
figure = "ring.f_high_mhz"
min    = 500
unit   = "MHz"
about  = "fastest band at a 1.4 V rail reaches 500 MHz or above"

[[spec]]
name    = "lock_typical"
figure  = "loop.lock_pp_ps"
max     = 100
unit    = "ps"
about   = "pk-pk divided phase error over the last 20 reference cycles"
corners = ["tt"]
reason  = "the first closed loop is held at typical alone"

[[spec]]
name   = "lock_corners"
figure = "loop.lock_pp_ps"
max    = 100
unit   = "ps"
about  = "pk-pk divided phase error over the last 20 reference cycles"

[[spec]]
name   = "reference_spur"
figure = "loop.spur_dbc"
max    = -35
unit   = "dBc"
about  = "spur at 25 MHz offset, transistor loop with the extracted ring"

[[spec]]
name   = "jitter"
figure = "model.jitter_ps"
max    = 15
unit   = "ps"
about  = "rms jitter integrated from 10 kHz to 100 MHz, noise from .noise and the ISF"

[[spec]]
name    = "static_phase"
figure  = "loop.static_phase_ps"
max     = 100
unit    = "ps"
about   = "static phase error with no trim"
stretch = true

[[spec]]
name    = "setup_slack"
figure  = "flow.setup_slack_ns"
min     = 0
unit    = "ns"
about   = "worst setup slack at the slow and fast library corners with a 5% derate"
corners = ["tt"]
reason  = "the flow times its own slow and fast library corners in one run"
