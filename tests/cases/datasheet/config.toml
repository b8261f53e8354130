# ============================================================================
# config.toml            datasheet test configuration
# ============================================================================

include = "limits.toml"
name    = "case"

[[bench]]
name    = "model"
command = "true"

[[bench]]
name    = "osc"
command = "true"

[[bench]]
name    = "spe"
command = "true"

[[bench]]
name    = "loop"
command = "true"

[[bench]]
name       = "logic"
command    = "true"
no_corners = "RTL bench"

[[spec]]
name   = "push"
figure = "osc.push_ghz_per_v"
min    = -0.06
max    = 0.06
unit   = "GHz/V"
about  = "Supply pushing"

[[spec]]
name    = "cold"
figure  = "model.bw_n20_mhz"
min     = 10
max     = 17
unit    = "MHz"
about   = "Bandwidth at slow cold"
at      = {temp = [-40]}
corners = ["ss"]
