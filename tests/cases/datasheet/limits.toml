# ============================================================================
# limits.toml            datasheet test rows
# ============================================================================

kind = "models"
kit  = "asap7"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.700
temp    = 25

[[corner]]
name    = "ss"
process = "ss"
vdd     = 0.665
temp    = 125

[[corner]]
name    = "ff"
process = "ff"
vdd     = 0.735
temp    = -40

[[spec]]
name   = "bandwidth"
figure = "model.bw_mhz"
min    = 10
max    = 17
unit   = "MHz"
about  = "Closed-loop bandwidth"

[[spec]]
name    = "jitter"
figure  = "model.rj_ps"
max     = 4
unit    = "ps"
about   = "Integrated random jitter"
corners = ["tt"]
reason  = "stated at the typical corner"

[[spec]]
name   = "spread"
figure = "spe.bw_min_mhz"
min    = 10
unit   = "MHz"
about  = "Least bandwidth over the seeds"

[[spec]]
name   = "lock"
figure = "loop.settled_ns"
max    = 400
unit   = "ns"
about  = "Settling after a phase step"

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
about   = "Failed checks of the sequencer bench"
corners = ["tt"]
reason  = "RTL bench"
