# ==============================================================================
# ddcc.toml    Sign-off configuration for the compare tests
# ==============================================================================

kind = "analog"
kit  = "sky130"
name = "ddcc"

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

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 0.5
temp    = 75

[[bench]]
name = "op"
deck = "benches/op.sp"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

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
name   = "follower_peaking"
figure = "ac.peaking_db"
max    = 1.5
unit   = "dB"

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
corners   = ["tt", "ss_cold", "ff_hot"]

[[spec]]
name    = "supply_current_top"
figure  = "op.idd_na"
max     = 100
unit    = "nA"
stretch = true
at      = {code = 31}

[[spec]]
name    = "area"
figure  = "$top.area_um2"
max     = 10000
unit    = "um2"
stretch = true
