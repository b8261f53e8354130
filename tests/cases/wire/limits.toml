# ============================================================================
# limits.toml            small limit set for the wire-study tests
# ============================================================================

kind = "models"
kit  = "nokit"

[[corner]]
name   = "tt"
params = {cwire = 0.15e-15}

[[corner]]
name   = "ss"
params = {cwire = 0.15e-15}

[[spec]]
name   = "range_low"
figure = "osc.fmin_ghz"
max    = 2.5
unit   = "GHz"

[[spec]]
name   = "range_high"
figure = "osc.fmax_ghz"
min    = 5.0
unit   = "GHz"

[[spec]]
name   = "bandwidth_n10"
figure = "model.bw_n10_mhz"
min    = 10
max    = 17
unit   = "MHz"

[[spec]]
name    = "jitter"
figure  = "model.rj_ps"
max     = 4
unit    = "ps"
corners = ["tt"]
