# An own row of the configuration, for the sweep collector's tests

include = "limits.toml"

[[spec]]
name   = "supply_pushing"
figure = "osc.push_ghz_per_v"
min    = -0.06
max    = 0.06
unit   = "GHz/V"
