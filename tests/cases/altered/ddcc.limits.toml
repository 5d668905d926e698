# ==============================================================================
# ddcc.limits.toml    Limits for the altered-specification tests
# ==============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.5
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 0.5
temp    = 0

[[spec]]
name   = "supply_current"
figure = "op.idd_na"
max    = 100
unit   = "nA"
about  = "current from VDD at code 16"

[[spec]]
name   = "follower_bandwidth"
figure = "ac.f3db_hz"
min    = 1000
unit   = "Hz"
about  = "-3 dB frequency of Vx/Vy1"

[[spec]]
name      = "offset"
figure    = "offset.vos_mv"
min       = -15
max       = 15
unit      = "mV"
samples   = 3
statistic = "3sigma"
about     = "mean plus and minus 3 sigma at tt"

[[spec]]
name    = "thd"
figure  = "thd.thd_pct"
max     = 1
unit    = "%"
stretch = true
about   = "a row with no bench"
