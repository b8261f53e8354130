# Rows for the sweep collector's tests, in the limits file's form

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.700
temp    = 25

[[spec]]
name   = "range_high"
figure = "osc.fmax_ghz"
min    = 5.0
unit   = "GHz"

[[spec]]
name   = "band_overlap"
figure = "osc.overlap_pct"
min    = 10
unit   = "%"

[[spec]]
name   = "bandwidth_n10"
figure = "model.bw_n10_mhz"
min    = 10
max    = 17
unit   = "MHz"

[[spec]]
name   = "peaking_n10"
figure = "model.peak_n10_db"
max    = 1.5
unit   = "dB"

[[spec]]
name   = "lock_time"
figure = "model.lock_time_ns"
max    = 2000
unit   = "ns"

[[spec]]
name   = "lock"
figure = "loop.settled_ns"
max    = 400
unit   = "ns"

[[spec]]
name   = "reference_spur"
figure = "loop.spur_dbc"
max    = -35
unit   = "dBc"
