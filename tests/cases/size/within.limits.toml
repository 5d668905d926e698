# ==============================================================================
# within.limits.toml    Made-up limits just inside the reach case
# ==============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.5
temp    = 27

[[spec]]
name   = "voltage_gain_error"
figure = "follower.gain_error_pct"
max    = 1.10
unit   = "%"
