# ==============================================================================
# ddcc.limits.toml    Limits for the crossing-study tests
# ==============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.5
temp    = 27

[[spec]]
name   = "supply_current"
figure = "op.idd_na"
max    = 100
unit   = "nA"

[[spec]]
name   = "follower_bandwidth"
figure = "ac.f3db_hz"
min    = 1000
unit   = "Hz"

[[spec]]
name   = "psrr"
figure = "psrr.psrr_db"
min    = 40
unit   = "dB"

[[spec]]
name      = "offset"
figure    = "offset.vos_mv"
min       = -15
max       = 15
unit      = "mV"
samples   = 40
statistic = "3sigma"

[[spec]]
name    = "thd"
figure  = "thd.thd_pct"
max     = 1
unit    = "%"
stretch = true

[[spec]]
name    = "area"
figure  = "$top.area_um2"
max     = 10000
unit    = "um2"
stretch = true
