# ==============================================================================
# ddcc.toml    Configuration for the crossing-study tests
# ==============================================================================

include = "tests/cases/crossings/ddcc.limits.toml"
name    = "ddcc"

[vars]
top = "ddcc"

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
name   = "saturation_margin"
figure = "op.sat_margin_mv"
min    = 0
unit   = "mV"
at     = {code = [1, 16, 31]}

[[spec]]
name    = "supply_current_top"
figure  = "op.idd_na"
max     = 100
unit    = "nA"
stretch = true
at      = {code = 31}
