# ==============================================================================
# ddcc.toml    Configuration for the altered-specification tests
# ==============================================================================

include = "tests/cases/altered/ddcc.limits.toml"
name    = "ddcc"

[[bench]]
name = "op"
deck = "benches/op.sp"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[spec]]
name   = "saturation_margin"
figure = "op.sat_margin_mv"
min    = 0
unit   = "mV"
at     = {code = [1, 31]}
about  = "least VDS - 4 UT, codes 1 and 31"
